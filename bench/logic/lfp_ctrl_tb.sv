// lfp_ctrl_tb: self-checking Icarus bench of rtl/lfp_ctrl.sv (iverilog -g2012).
//
// A reference model of the block, written here from its description (the synchroniser, the
// restore windows, the drive equations), runs beside the RTL; every output is compared with it
// after every input change, and four properties are checked on the RTL's outputs alone:
//   gap      ch1 and ch2 are never high together, and ch1 rises only while PHI2 is low;
//   whole    ch2 rises only at a rise of PHI2 (chopping starts and runs on whole phases);
//   pairs    ch1b, ch2b, enb and sgnb are the complements of ch1, ch2, en and sgn;
//   pins     en, t and sgn follow EN and TRIM.
// Stimulus: non-overlapping phases (period 250 ns, gaps of 10 ns, in scaled time: the RTL has no
// delays, so only the order of events matters), directed cases with EN falling and rising in
// each of the four parts of the chop period, trim changes while running, DET pulses, and random
// sequences of all of them from a fixed seed. Prints `failures = N` (every mismatch and property
// miss counted) and the first 20 misses.
`timescale 1ns / 1ps
module lfp_ctrl_tb;
  localparam int T = 250;          // chop period (scaled)
  localparam int GAP = 10;         // non-overlap gap
  localparam int SHORT = 3, LONG = 12;

  logic EN, PHI1 = 1'b1, PHI2 = 1'b0, DET = 1'b0;   // EN: from x to 0 at t = 0, a real reset
  logic [5:0] TRIM = 6'd0;
  wire ch1, ch1b, ch2, ch2b, en, enb, sgn, sgnb, rst;
  wire [4:0] t;

  lfp_ctrl dut (.EN(EN), .PHI1(PHI1), .PHI2(PHI2), .TRIM(TRIM), .DET(DET), .ch1(ch1), .ch1b(ch1b),
                .ch2(ch2), .ch2b(ch2b), .en(en), .enb(enb), .t(t), .sgn(sgn), .sgnb(sgnb),
                .rst(rst));

  // ---------------- reference model ----------------
  // EN passes two PHI1 rises before chopping runs; EN low clears everything at once.
  // A restore window counts chop periods (PHI1 rises while running): SHORT after run rises or
  // while DET (sampled on PHI1) is high, LONG after a code change seen while running; a code
  // change makes every later window long until EN falls.
  int  stages;        // PHI1 rises seen with EN high, up to 2
  bit  m_run;
  int  elapsed;       // periods of the window counted
  bit  is_long;
  bit  det_seen;
  bit  was_running;   // running at the previous PHI1 rise
  logic [5:0] code_seen;

  function automatic int window_len();
    return is_long ? LONG : SHORT;
  endfunction

  always @(negedge EN) begin
    stages = 0; m_run = 0; elapsed = 0; is_long = 0; det_seen = 0; was_running = 0;
    code_seen = 6'd0;
  end

  always @(posedge PHI1) if (EN) begin
    // everything below reads the state before this rise
    bit change;
    change = was_running && (TRIM !== code_seen);
    if (change) begin
      elapsed = 0; is_long = 1;
    end else if (det_seen) begin
      elapsed = 0;
    end else if (m_run && elapsed != window_len()) begin
      elapsed = elapsed + 1;
    end
    was_running = m_run;
    det_seen = DET;
    code_seen = TRIM;
    m_run = (stages >= 1);
    if (stages < 2) stages = stages + 1;
  end

  function automatic logic exp_ch1();  return PHI1 | (!m_run & !PHI2); endfunction
  function automatic logic exp_ch2();  return PHI2 & m_run; endfunction
  function automatic logic exp_rst();
    return PHI2 & m_run & ((elapsed != window_len()) | DET);
  endfunction

  // ---------------- checks ----------------
  int failures = 0;
  string where = "start";

  task automatic miss(input string what);
    failures++;
    if (failures <= 20) $display("MISS at %0t ns (%s): %s", $time, where, what);
  endtask

  task automatic compare();
    if (ch1 !== exp_ch1()) miss($sformatf("ch1 = %b, model %b", ch1, exp_ch1()));
    if (ch2 !== exp_ch2()) miss($sformatf("ch2 = %b, model %b", ch2, exp_ch2()));
    if (rst !== exp_rst()) miss($sformatf("rst = %b, model %b", rst, exp_rst()));
    if (ch1b !== ~ch1) miss("ch1b is not ~ch1");
    if (ch2b !== ~ch2) miss("ch2b is not ~ch2");
    if (en !== EN || enb !== ~EN) miss("en/enb do not follow EN");
    if (t !== TRIM[4:0] || sgn !== TRIM[5] || sgnb !== ~TRIM[5])
      miss($sformatf("t/sgn/sgnb = %b/%b/%b with TRIM %b", t, sgn, sgnb, TRIM));
    if (ch1 === 1'b1 && ch2 === 1'b1) miss("ch1 and ch2 high together");
  endtask

  // compare shortly after every input change (the RTL has no delays)
  always @(EN or PHI1 or PHI2 or DET or TRIM) #1 compare();

  always @(posedge ch1) if (PHI2 !== 1'b0) miss("ch1 rose while PHI2 was high (no gap)");
  time last_phi2_rise = 0;
  always @(posedge PHI2) last_phi2_rise = $time;
  always @(posedge ch2) #0 if (last_phi2_rise != $time)
    miss("ch2 rose within a PHI2 phase, not at its rise (a runt phase)");

  // ---------------- stimulus ----------------
  // one chop period: PHI1 high, gap, PHI2 high, gap (PHI1 is high at t = 0)
  task automatic period();
    #(T/2 - GAP) PHI1 = 0;
    #GAP PHI2 = 1;
    #(T/2 - GAP) PHI2 = 0;
    #GAP PHI1 = 1;
  endtask

  // EN edge at an offset (ns) into the next chop period, the period running meanwhile
  task automatic en_at(input logic level, input int offset);
    fork
      period();
      begin #offset EN = level; end
    join
  endtask

  // a time within the period, a multiple of 5 ns, at least 5 ns from every edge
  function automatic int off_edge(input int unsigned u);
    int x;
    x = 5 * (u % (T / 5));
    while (x <= 5 || (x >= T/2 - GAP - 5 && x <= T/2 + 5) || x >= T - GAP - 5) x = x + 5 * 7 - T * ((x + 35) / T);
    return x;
  endfunction
  int seed = 20261225;
  int r;
  int offs[4] = '{60, 120, 185, 245};   // PHI1 high, first gap, PHI2 high, second gap
  initial begin
    EN = 1'b0;
    $display("lfp_ctrl_tb: reference model and properties, seed %0d", seed);
    // directed: EN rises and falls in each part of the period
    for (int k = 0; k < 4; k++) begin
      where = $sformatf("EN rises at %0d ns into the period", offs[k]);
      en_at(1'b1, offs[k]);
      repeat (SHORT + 3) period();
      where = $sformatf("EN falls at %0d ns into the period", offs[(k + 1) % 4]);
      en_at(1'b0, offs[(k + 1) % 4]);
      repeat (2) period();
    end
    // directed: a code change while running opens the long window
    where = "trim change while running";
    en_at(1'b1, 5);
    repeat (SHORT + 2) period();
    TRIM = 6'd31;
    repeat (LONG + 3) period();
    // directed: DET restarts a window (long now, until EN falls)
    where = "DET while running";
    DET = 1; repeat (2) period(); DET = 0;
    repeat (LONG + 3) period();
    where = "EN low, then DET after a fresh start (short window)";
    en_at(1'b0, 3*T/4);
    period();
    en_at(1'b1, T/4);
    repeat (SHORT + 2) period();
    DET = 1; period(); DET = 0;
    repeat (SHORT + 3) period();
    // random: EN, TRIM and DET at random times, 400 periods
    where = "random";
    // input changes fall on multiples of 5 ns off the clock edges (a change at an edge would be a
    // race in the RTL and in the model alike); compares run 1 ns after a change
    for (int n = 0; n < 400; n++) begin
      r = $urandom(seed) % 16;
      seed = seed + 1;
      if (r == 0) en_at(~EN, off_edge($urandom(seed)));
      else begin
        fork
          period();
          begin
            #(off_edge($urandom(seed)));
            if (r == 1) TRIM = $urandom(seed);
            if (r == 2) DET = ~DET;
          end
        join
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
