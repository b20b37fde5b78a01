// lfp_ctrl: control logic of the hesper-lfp channel.
//
// run is EN synchronised on PHI1: two flops clocked on the rising edge of PHI1, reset
// asynchronously while EN is low. run therefore changes only at a PHI1 rising edge, while
// ch1 is high whatever run is, so chopping starts on a whole PHI2 phase (no runt phase).
// Idle and reset drive the straight phase: ch1 = PHI1 | (~run & ~PHI2), ch2 = PHI2 & run.
// run clears at once when EN falls; if PHI2 is high then, ch2 falls and ch1 waits for PHI2 to
// fall, so the drives keep the phases' gap (with ch1 = PHI1 | ~run it rose as ch2 fell).
// With PHI static the flops are bistable, but with EN low they are held in reset, so the DC
// state of the channel never depends on them.
// A trim change makes the window in progress, and every later one until EN falls, long
// (long_w is cleared only by EN low): a window that DET restarts after a code change is long.
// Power-down (en/enb) and the trim enables (t, sgn/sgnb) come straight from the pins; the
// enables' complements and rst's are not outputs: no block uses them, and each would be a
// buffer that every channel simulation carries at transistor level.
// Restore (rst): closes the channel's restore path (op -> gn, on -> gp, about 17 Mohm at tt)
// during PHI2 for the first RESTORE_SHORT chop periods after run rises (after EN rises), for
// RESTORE_LONG periods after a change of TRIM while running (the trim procedure's wait), and
// during PHI2 whenever DET is high (the channel's detector: the OTA input pair cut off). Gated by PHI2 & run like ch2,
// so it is open at every static operating point (PHI2 low) whatever the bistable flops hold.
// SPICE note: SPICE node names are case-insensitive, so the generated subcircuit gives the
// EN input a formal node name distinct from the en output (see rtl/netlist.py).
module lfp_ctrl (
    input  logic       EN,    // high: run; low: power-down and reset
    input  logic       PHI1,  // non-overlapping chop phases, 4 kHz
    input  logic       PHI2,
    input  logic [5:0] TRIM,  // sign-magnitude: TRIM[5] sign, TRIM[4:0] magnitude
    input  logic       DET,   // high: the OTA input pair is cut off (analog detector, defined at DC)
    output logic       ch1,   // straight switches of every chopper
    output logic       ch1b,
    output logic       ch2,   // crossed switches of every chopper
    output logic       ch2b,
    output logic       en,    // power-down to the analog blocks
    output logic       enb,
    output logic [4:0] t,     // trim bit enables
    output logic       sgn,   // trim sign
    output logic       sgnb,
    output logic       rst    // restore path closed (high)
);

  // Restore window lengths, in chop periods (PHI2 phases with the path closed).
  // After EN rises or DET falls: 3 periods (750 us). The differential settles in R*Cfb (R about
  // 17 Mohm at tt near 0 V across, replica biased in lfp_restore: a few us). From far off (a long
  // power-down, a cold start: the inputs near vss) lfp_restore's NMOS lifts the inputs with
  // microamps; near the outputs' common mode they follow through R*(Cin + Cp), 0.23 ms of closed
  // time at tt and 0.46 ms at ss, so 3 periods (375 us closed) leave them some mV to tens of mV
  // off (benches gain and channel; notes/failures.md, power-up with a trim code): the datasheet's
  // enable sequence writes the code after EN, which gives the long window.
  // After a trim code change while chopping runs: 12 periods (3 ms). The DAC's current moves the
  // outputs' common mode by about 1.2 mV a code; 12 periods are 1.5 ms closed, about 6 common-mode
  // time constants at tt and 3 at ss 0 C (bench trimstep). A tester sets the code and waits for
  // this window; no EN toggle is needed.
  localparam int RESTORE_SHORT = 3;
  localparam int RESTORE_LONG  = 12;

  logic sync1;  // first synchroniser stage
  logic run;    // second stage: chopping enabled

  always_ff @(posedge PHI1 or negedge EN) begin
    if (!EN) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end
  end

  logic [3:0] cnt;     // chop periods of restore done since the window (re)started
  logic       det_s;   // DET sampled on PHI1 (DET is an analog level, slow against PHI1)
  logic [5:0] trim_q;  // TRIM as sampled on the last PHI1 rise
  logic       valid;   // trim_q holds a code sampled while running (cleared by EN low)
  logic       long_w;  // the window in progress follows a code change
  logic       done;
  assign done = (cnt == (long_w ? 4'(RESTORE_LONG) : 4'(RESTORE_SHORT)));

  always_ff @(posedge PHI1 or negedge EN) begin
    if (!EN) begin
      det_s  <= 1'b0;
      cnt    <= '0;
      trim_q <= '0;
      valid  <= 1'b0;
      long_w <= 1'b0;
    end else begin
      det_s  <= DET;
      trim_q <= TRIM;
      valid  <= run;
      if (valid && (TRIM != trim_q)) begin
        cnt    <= '0;
        long_w <= 1'b1;
      end else if (det_s)
        cnt <= '0;
      else if (run && !done)
        cnt <= cnt + 4'd1;
    end
  end

  assign rst  = PHI2 & run & (~done | DET);

  assign ch1  = PHI1 | (~run & ~PHI2);
  assign ch1b = ~ch1;
  assign ch2  = PHI2 & run;
  assign ch2b = ~ch2;

  assign en   = EN;
  assign enb  = ~EN;
  assign t    = TRIM[4:0];
  assign sgn  = TRIM[5];
  assign sgnb = ~TRIM[5];

endmodule
