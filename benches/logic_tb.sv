// Self-checking bench of the SAR controller inside the real-number model with ideal parameters.
`timescale 1ns / 1ps

module logic_tb;

  localparam real VREFL = 0.2;
  localparam real LSB = 1.4 / 1024.0;
  localparam real FAST_PERIOD = 1000.0 / 24.0;
  localparam real LOW_PERIOD = 1000.0 / 6.0;
  localparam int FIRST = 15;  // rising edge after EN rises that starts frame 0
  localparam int FRAME = 12;
  localparam int RANDOM_CODES = 256;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       lp = 1'b0;
  real        vin = 0.9;
  logic [9:0] dout;
  logic       valid;

  mahsar_model adc (.clk(clk), .en(en), .lp(lp), .vin(vin), .dout(dout), .valid(valid));

  // CLOCK
  // The period changes only between edges, at a frame start in low-power tests.
  real half = FAST_PERIOD / 2.0;
  always begin
    #(half) clk = 1'b1;
    #(half) clk = 1'b0;
  end

  // FAILURES AND UNKNOWN BITS
  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("FAIL %0.2f ns: %s", $realtime, message);
  endtask

  function automatic int unknown_bits();
    logic [44:0] outputs;
    int count = 0;
    outputs = {adc.logic_core.track, adc.logic_core.hold, adc.logic_core.join_top,
               adc.logic_core.strobe, adc.logic_core.lp_sync, adc.logic_core.dacp,
               adc.logic_core.dacn, adc.logic_core.dout, adc.logic_core.valid, dout, valid};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // STIMULUS
  // Every input sits on a code centre, so the ideal code is exact. Frame 0 after EN rises is
  // discarded and takes a filler that must never appear.
  int stimulus [$];
  int frame_code [0:2047];
  integer seed = 20261225;

  function automatic real centre(input int code);
    return VREFL + (code + 0.5) * LSB;
  endfunction

  // FRAME CHECKS
  // rise counts rising edges since EN rose. The result of frame n is due at the falling edge of
  // its cycle 11 with VALID high for one cycle; DOUT changes at no other time.
  int         rise = 0;
  logic       expect_valid = 1'b0;
  logic [9:0] expected_dout = '0;
  int         expected_pulses = 0;
  int         valid_pulses = 0;
  logic       last_lp_sync = 1'b0;
  realtime    lp_changed = 0.0;
  realtime    frame_start = -1.0;
  realtime    previous_start = -1.0;

  always @(posedge valid) valid_pulses++;

  task automatic check(input bit high_phase);
    int k;
    if (!en) begin
      if (valid === 1'b1)
        fail("VALID high while EN is low");
      expect_valid = 1'b0;
      return;
    end

    k = rise - FIRST;
    if (!high_phase) begin
      expect_valid = 1'b0;
      if (k >= FRAME && k % FRAME == 11) begin
        expect_valid = 1'b1;
        expected_dout = frame_code[k / FRAME];
        expected_pulses++;
      end
    end
    if (valid !== expect_valid)
      fail($sformatf("VALID %b, expected %b, frame %0d cycle %0d", valid, expect_valid,
                     k / FRAME, k % FRAME));
    if (dout !== expected_dout)
      fail($sformatf("DOUT %0d, expected %0d, frame %0d cycle %0d", dout, expected_dout,
                     k / FRAME, k % FRAME));

    // LP is taken at a frame start and holds for the whole frame
    if (high_phase && k >= 0 && k % FRAME == 0) begin
      previous_start = frame_start;
      frame_start = $realtime;
      if (previous_start >= 0.0 && lp_changed < previous_start && adc.logic_core.lp_sync !== lp)
        fail($sformatf("lp_sync %b a frame after LP became %b", adc.logic_core.lp_sync, lp));
    end else if (k > 0 && adc.logic_core.lp_sync !== last_lp_sync) begin
      fail($sformatf("lp_sync moved inside frame %0d, cycle %0d", k / FRAME, k % FRAME));
    end
    last_lp_sync = adc.logic_core.lp_sync;
  endtask

  always @(posedge clk) begin
    if (en) rise++;
    #(half / 2.0);
    check(1'b1);

    // Next frame's input, set while TRACK is high
    if (en && rise >= FIRST && (rise - FIRST) % FRAME == 0) begin
      int n, code;
      n = (rise - FIRST) / FRAME;
      if (n > 0 && stimulus.size() > 0)
        code = stimulus.pop_front();
      else
        code = {$random(seed)} % 1024;
      frame_code[n] = code;
      vin = centre(code);
    end
  end

  always @(negedge clk) begin
    #(half / 2.0);
    check(1'b0);
  end

  // SEQUENCE STEPS
  // Actions fall a quarter of a phase after an edge, ahead of that phase's check.
  task automatic enable();
    @(negedge clk);
    #(half / 4.0);
    rise = 0;
    foreach (frame_code[i]) frame_code[i] = -1;
    frame_start = -1.0;
    expected_dout = dout;
    en = 1'b1;
  endtask

  task automatic at_cycle(input int frame, input int cycle);
    while (rise != FIRST + FRAME * frame + cycle)
      @(posedge clk);
    #(half / 4.0);
  endtask

  task automatic hold_in_reset();
    repeat (4) @(posedge clk);
    #(half / 4.0);
    unknown_outputs += unknown_bits();
  endtask

  task automatic set_lp(input logic level);
    lp = level;
    lp_changed = $realtime;
  endtask

  int frames;

  initial begin
    // RESET TEST
    // EN is low from power-up with the clock running.
    hold_in_reset();

    // SWEEP, REPEATS AND RANDOM CODES
    for (int code = 0; code < 1024; code++)
      stimulus.push_back(code);
    repeat (3) stimulus.push_back(700);
    repeat (RANDOM_CODES) stimulus.push_back({$random(seed)} % 1024);
    frames = stimulus.size();
    enable();
    at_cycle(frames + 1, 0);

    // EN FALLS IN CYCLE 9 AND RISES AGAIN
    repeat (4) stimulus.push_back({$random(seed)} % 1024);
    at_cycle(frames + 4, 9);
    en = 1'b0;
    stimulus.delete();
    hold_in_reset();

    // LP RISES INSIDE A FRAME, THE CLOCK SLOWS AT THE NEXT FRAME START
    repeat (8) stimulus.push_back({$random(seed)} % 1024);
    enable();
    at_cycle(2, 5);
    set_lp(1'b1);
    at_cycle(3, 0);
    half = LOW_PERIOD / 2.0;

    // EN FALLS IN CYCLE 11 OF A LOW-POWER FRAME, JUST BEFORE ITS RESULT
    at_cycle(8, 11);
    en = 1'b0;
    stimulus.delete();
    hold_in_reset();

    // LP FALLS JUST BEFORE A FRAME START, THE CLOCK SPEEDS UP WITH IT
    repeat (8) stimulus.push_back({$random(seed)} % 1024);
    enable();
    at_cycle(3, 11);
    set_lp(1'b0);
    at_cycle(4, 0);
    half = FAST_PERIOD / 2.0;
    at_cycle(9, 0);

    if (valid_pulses != expected_pulses)
      fail($sformatf("%0d VALID pulses, expected %0d", valid_pulses, expected_pulses));
    if (expected_pulses < 1024)
      fail($sformatf("only %0d conversions checked", expected_pulses));

    $display("conversions = %0d", expected_pulses);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // A hung sequence ends without figures.
  initial begin
    #(5.0e6);
    $display("logic_tb: sequence did not finish");
    $finish;
  end

endmodule
