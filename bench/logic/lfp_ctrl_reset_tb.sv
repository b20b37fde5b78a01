// lfp_ctrl_reset_tb: reset test of rtl/lfp_ctrl.sv in Icarus (iverilog -g2012).
//
// Every flop starts unknown (x), as at power-up. EN is held low (the block's reset) for two chop
// periods with the phases running, then raised for twenty periods, with TRIM and DET defined.
// Every output bit is sampled 1 ns after each input change and at the middle of each phase, from
// the end of the first chop period of reset on; each sample of a bit that is x or z counts once.
// Prints `unknowns = N`.
`timescale 1ns / 1ps
module lfp_ctrl_reset_tb;
  localparam int T = 250, GAP = 10;
  logic EN, PHI1, PHI2, DET;
  logic [5:0] TRIM;
  wire ch1, ch1b, ch2, ch2b, en, enb, sgn, sgnb, rst;
  wire [4:0] t;
  lfp_ctrl dut (.EN(EN), .PHI1(PHI1), .PHI2(PHI2), .TRIM(TRIM), .DET(DET), .ch1(ch1), .ch1b(ch1b),
                .ch2(ch2), .ch2b(ch2b), .en(en), .enb(enb), .t(t), .sgn(sgn), .sgnb(sgnb),
                .rst(rst));

  int unknowns = 0, samples = 0;
  bit armed = 0;
  wire [13:0] outs = {ch1, ch1b, ch2, ch2b, en, enb, t, sgn, sgnb, rst};

  task automatic sample(input string when);
    samples++;
    for (int i = 0; i < 14; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN at %0t (%s): output bit %0d is %b", $time, when, i, outs[i]);
      end
  endtask

  always @(EN or PHI1 or PHI2 or DET or TRIM) if (armed) #1 sample("after an input change");

  task automatic period();
    #(T/4) if (armed) sample("PHI1 phase");
    #(T/2 - GAP - T/4) PHI1 = 0;
    #GAP PHI2 = 1;
    #(T/4) if (armed) sample("PHI2 phase");
    #(T/2 - GAP - T/4) PHI2 = 0;
    #GAP PHI1 = 1;
  endtask

  initial begin
    PHI1 = 1; PHI2 = 0; DET = 0; TRIM = 6'b100101;
    EN = 0;                  // reset from power-up: the flops are x until EN is low
    period();
    armed = 1;
    period();
    #60 EN = 1;
    repeat (20) period();
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
