// Self-checking testbench of sar_logic around an ideal DAC and comparator.
`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 1000.0 / 24.0;  // fast mode, ns
  localparam real LSB = 1.4 / 1024.0;
  localparam real SETTLE = 10.0;  // check point after each clock edge

  // CODES CONVERTED, IN ORDER
  // Repeats must pulse VALID again; the out-of-range ends must clip.
  localparam int CODES = 14;
  int code_list [CODES] = '{0, 1, 1023, 512, 511, 341, 682, 682, 682, 5, 1000, 1, 2000, -100};

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       lp = 1'b0;
  logic       decision = 1'b0;
  logic       track, sample, hold, join_top, strobe, lp_sync, valid;
  logic [8:0] dacp, dacn;
  logic [9:0] dout;

  // FRONT END
  // The dummy is off two slow stages after HOLD falls, and RELEASED follows one stage later.
  localparam real RELEASE_DELAY = 6.0;
  logic released;
  assign #(RELEASE_DELAY) released = !hold;

  sar_logic dut (
    .clk(clk), .en(en), .lp(lp), .decision(decision), .released(released),
    .track(track), .sample(sample), .hold(hold), .join_top(join_top), .strobe(strobe),
    .lp_sync(lp_sync), .dacp(dacp), .dacn(dacn), .dout(dout), .valid(valid)
  );

  logic clock_running = 1'b1;
  always #(PERIOD / 2.0) if (clock_running) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int valid_pulses = 0;
  int expected_pulses = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("FAIL %0.2f ns: %s", $realtime, message);
  endtask

  function automatic int count_unknown();
    logic [34:0] outputs;
    int count = 0;
    outputs = {track, sample, hold, join_top, strobe, lp_sync, dacp, dacn, dout, valid};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // MODEL DAC AND COMPARATOR
  // TOP minus the trip point: the held input walked by the DAC halves.
  // A 1 on dacp[k] takes its half from VREFH to VREFL, a 0 on dacn[k]
  // takes its half from VREFL to VREFH, each half 2^k units of 1024.
  real vin = 0.9;
  real held = 0.9;

  always @(negedge sample) held = vin;

  function automatic real top_residue();
    real residue = held - 0.9;
    for (int k = 0; k < 9; k++) begin
      if (dacp[k] === 1'b1) residue -= (2.0 ** k) * LSB;
      if (dacn[k] === 1'b0) residue += (2.0 ** k) * LSB;
    end
    return residue;
  endfunction

  always @(posedge strobe) decision <= top_residue() > 0.0;

  function automatic int ideal_code(input real input_volts);
    real position = (input_volts - 0.2) / LSB;
    if (position < 0.0) return 0;
    if (position >= 1023.0) return 1023;
    return $rtoi(position);
  endfunction

  function automatic real code_volts(input int code);
    return 0.2 + (code + 0.5) * LSB;
  endfunction

  always @(posedge valid) valid_pulses++;

  // REFERENCE FRAME
  // The first frame starts at the 15th rising edge after EN rises (two
  // synchroniser edges, then a wake frame of 12 cycles, then TRACK).
  localparam int FIRST = 15;
  logic running = 1'b0;  // frame checks enabled
  int   edges = 0;       // rising edges since EN rose
  int   last_code = -1;  // code left on the DAC by the previous frame
  int   frame_codes [64];
  logic [9:0] expected_dout = '0;
  logic pending_lp = 1'b0;
  logic expected_lp = 1'b0;
  logic lp_seen = 1'b0;

  function automatic logic [8:0] dac_bits(input int code, input int taken);
    // Split bits 8 down to 9 - taken hold decisions d9 down to d(10 - taken).
    logic [8:0] bits = '0;
    for (int k = 0; k < 9; k++)
      if (k >= 9 - taken) bits[k] = code[k + 1];
    return bits;
  endfunction

  task automatic check_frame(input bit high_phase);
    int cycle, frame, code, taken;
    logic exp_track, exp_sample, exp_hold, exp_join, exp_strobe, exp_valid;
    logic [8:0] exp_dacp, exp_dacn;

    if (edges < FIRST) begin
      if (track !== 1'b0 || sample !== 1'b0 || hold !== 1'b0 || join_top !== 1'b0 || strobe !== 1'b0)
        fail("phase output high before the first frame");
      if (edges >= 3 && (dacp !== 9'h000 || dacn !== 9'h1ff))
        fail("DAC not at mid in the wake frame");
      if (valid !== 1'b0)
        fail("valid high before the first frame");
      return;
    end
    cycle = (edges - FIRST) % 12;
    frame = (edges - FIRST) / 12;
    code = frame_codes[frame];

    exp_track = cycle == 0;
    exp_sample = !high_phase && cycle == 0;
    exp_hold = high_phase ? cycle >= 1 : (cycle >= 1 && cycle <= 10);
    exp_join = high_phase ? cycle >= 2 : (cycle >= 1 && cycle <= 10);
    exp_strobe = high_phase && cycle >= 2;
    exp_valid = (!high_phase && cycle == 11 && frame >= 1) || (high_phase && cycle == 0 && frame >= 2);

    // Decisions taken so far in this frame
    if (cycle <= 1)
      taken = 0;
    else if (cycle == 11 || (!high_phase && cycle == 10))
      taken = 9;
    else
      taken = high_phase ? cycle - 2 : cycle - 1;

    // The DAC is back at mid from r0, half a cycle before the main switch closes
    exp_dacp = dac_bits(code, taken);
    exp_dacn = ~dac_bits(~code, taken);

    if (!high_phase && cycle == 11 && frame >= 1) begin
      expected_dout = code[9:0];
      expected_pulses++;
    end
    if (!high_phase && cycle == 11)
      last_code = code;

    if (track !== exp_track) fail($sformatf("track %b, frame %0d cycle %0d", track, frame, cycle));
    if (sample !== exp_sample) fail($sformatf("sample %b, frame %0d cycle %0d", sample, frame, cycle));
    if (hold !== exp_hold) fail($sformatf("hold %b, frame %0d cycle %0d", hold, frame, cycle));
    if (join_top !== exp_join) fail($sformatf("join %b, frame %0d cycle %0d", join_top, frame, cycle));
    if (strobe !== exp_strobe) fail($sformatf("strobe %b, frame %0d cycle %0d", strobe, frame, cycle));
    if (valid !== exp_valid) fail($sformatf("valid %b, frame %0d cycle %0d", valid, frame, cycle));
    if (dacp !== exp_dacp || dacn !== exp_dacn)
      fail($sformatf("dac %b/%b, expected %b/%b, frame %0d cycle %0d", dacp, dacn, exp_dacp, exp_dacn, frame, cycle));
    if (dout !== expected_dout)
      fail($sformatf("dout %0d, expected %0d, frame %0d cycle %0d", dout, expected_dout, frame, cycle));

    // LP is taken only at the start of a frame
    if (!high_phase && cycle == 10) pending_lp = lp;
    if (high_phase && cycle == 0 && frame >= 1) begin
      expected_lp = pending_lp;
      lp_seen = 1'b1;
    end
    if (lp_seen && lp_sync !== expected_lp)
      fail($sformatf("lp_sync %b, expected %b, frame %0d cycle %0d", lp_sync, expected_lp, frame, cycle));
  endtask

  always @(posedge clk) begin
    if (running) edges++;
    #(SETTLE);
    if (running) check_frame(1'b1);
  end

  always @(negedge clk) begin
    #(SETTLE);
    if (running) check_frame(1'b0);
  end

  // New input for each frame, set during TRACK
  int input_index = 0;
  always @(posedge clk) begin
    #1;
    if (running && edges >= FIRST && (edges - FIRST) % 12 == 0) begin
      vin = code_volts(code_list[input_index % CODES]);
      frame_codes[(edges - FIRST) / 12] = ideal_code(vin);
      input_index++;
    end
  end

  // DAC MUST HOLD AFTER EN FALLS
  // TOP must not move until the front end reports the dummy off.
  real en_fall = 0.0;
  logic watch_dac = 1'b0;
  always @(dacp or dacn)
    if (watch_dac && !released)
      fail($sformatf("DAC moved %0.2f ns after EN fell, before RELEASED", $realtime - en_fall));

  task automatic start(input int frames);
    @(negedge clk);
    #7;
    edges = 0;
    last_code = -1;
    lp_seen = 1'b0;
    en = 1'b1;
    running = 1'b1;
    repeat (FIRST + 12 * frames + 6) @(posedge clk);
  endtask

  // With halt set the clock stops as EN falls and restarts a microsecond later, so the DAC
  // must reach mid without it.
  task automatic stop(input real offset, input bit halt);
    logic [8:0] held_dacp, held_dacn;
    int pulses;
    #(offset);
    running = 1'b0;
    held_dacp = dacp;
    held_dacn = dacn;
    en_fall = $realtime;
    watch_dac = 1'b1;
    en = 1'b0;
    if (halt) clock_running = 1'b0;
    pulses = valid_pulses;

    #4;
    if (track !== 1'b0 || sample !== 1'b0 || hold !== 1'b0 || join_top !== 1'b0 || strobe !== 1'b0)
      fail("phase outputs not cleared at once by EN");
    if (dacp !== held_dacp || dacn !== held_dacn)
      fail("DAC code changed as EN fell");

    #(RELEASE_DELAY);
    if (dacp !== 9'h000 || dacn !== 9'h1ff) fail("DAC not at mid once the dummy is released");
    if (dout !== 10'd0) fail("dout not cleared once the dummy is released");
    watch_dac = 1'b0;
    if (halt) begin
      #1000;
      clock_running = 1'b1;
    end
    repeat (3) @(posedge clk);
    #(SETTLE);
    unknown_outputs += count_unknown();
    if (dacp !== 9'h000 || dacn !== 9'h1ff) fail("DAC not at mid in reset");
    if (dout !== 10'd0) fail("dout not cleared in reset");
    if (valid_pulses != pulses || valid !== 1'b0) fail("valid pulsed in reset");
    expected_dout = '0;
  endtask

  // SEQUENCE
  initial begin
    // Reset with the clock running
    repeat (3) @(posedge clk);
    #(SETTLE);
    unknown_outputs += count_unknown();
    if (count_unknown() != 0)
      $display("unknown outputs after reset: %b %b %b %b %b %b %b %b %b %b", track, sample, hold,
               join_top, strobe, lp_sync, dacp, dacn, dout, valid);
    if (dacp !== 9'h000 || dacn !== 9'h1ff || dout !== 10'd0 || valid !== 1'b0)
      fail("outputs not at their reset values");

    // Normal conversions, LP toggled mid-frame, then EN falls in cycle 6
    fork
      start(10);
      begin
        #(PERIOD * 40.3) lp = 1'b1;
        #(PERIOD * 30.0) lp = 1'b0;
      end
    join

    // EN falls during clk high, just before a rising edge, just after one
    stop(SETTLE + 5.0, 1'b0);
    start(4);
    @(negedge clk);
    stop(PERIOD / 2.0 - 2.0, 1'b0);
    start(4);
    stop(3.0, 1'b0);

    // EN falls in cycle 10 and the clock stops with it
    start(2);
    repeat (4) @(posedge clk);
    stop(3.0, 1'b1);
    start(2);
    stop(3.0, 1'b0);

    if (valid_pulses != expected_pulses)
      fail($sformatf("%0d valid pulses, expected %0d", valid_pulses, expected_pulses));

    $display("conversions = %0d", expected_pulses);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
