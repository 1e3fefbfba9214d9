// Real-number model of the mahsar converter around its own controller.

module mahsar_model (
  input  logic       clk,
  input  logic       en,
  input  logic       lp,
  input  real        vin,    // input voltage as a real port, which Icarus 13 accepts
  output logic [9:0] dout,
  output logic       valid
);

  localparam int BITS = 9;
  localparam int COUNT = 11 + 2 * BITS;

  // PARAMETERS
  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    given [0:COUNT-1];

  real vrefh, vrefl, vtrip;
  real offset_v, noise_v, ktc_v;
  real pedestal_v, pedestal_gain, pedestal_second, pedestal_third;
  real reach;
  real mismatch_p [0:BITS-1];
  real mismatch_n [0:BITS-1];
  integer seed;

  function automatic int find(input string key);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == key) return i;
    return -1;
  endfunction

  initial begin
    string file, line, key, equals, number, rest;
    integer handle, fields, index, count_line;
    real value;

    names[0]  = "vrefh";
    names[1]  = "vrefl";
    names[2]  = "vtrip";
    names[3]  = "offset_v";
    names[4]  = "noise_v";
    names[5]  = "ktc_v";
    names[6]  = "pedestal_v";
    names[7]  = "pedestal_gain";
    names[8]  = "pedestal_second";
    names[9]  = "pedestal_third";
    names[10] = "reach";
    for (int k = 0; k < BITS; k++) begin
      names[11 + k]        = $sformatf("mismatch_p%0d", k);
      names[11 + BITS + k] = $sformatf("mismatch_n%0d", k);
    end
    for (int i = 0; i < COUNT; i++) given[i] = 1'b0;

    if (!$value$plusargs("model_params=%s", file))
      $fatal(1, "mahsar_model: no +model_params=FILE");
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "mahsar_model: cannot open %s", file);

    // Each line is "name = value"; blank lines and lines starting with # are skipped.
    count_line = 0;
    while ($fgets(line, handle)) begin
      count_line++;
      key = "";
      fields = $sscanf(line, "%s %s %s %s", key, equals, number, rest);
      if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
        continue;
      if (fields != 3 || equals != "=" || $sscanf(number, "%f%s", value, rest) != 1)
        $fatal(1, "mahsar_model: %s line %0d is not 'name = value': %s", file, count_line, line);
      index = find(key);
      if (index < 0)
        $fatal(1, "mahsar_model: %s line %0d names an unknown parameter %s", file, count_line, key);
      if (given[index])
        $fatal(1, "mahsar_model: %s gives %s twice", file, key);
      values[index] = value;
      given[index] = 1'b1;
    end
    $fclose(handle);
    for (int i = 0; i < COUNT; i++)
      if (!given[i])
        $fatal(1, "mahsar_model: %s lacks the parameter %s", file, names[i]);

    vrefh           = values[0];
    vrefl           = values[1];
    vtrip           = values[2];
    offset_v        = values[3];
    noise_v         = values[4];
    ktc_v           = values[5];
    pedestal_v      = values[6];
    pedestal_gain   = values[7];
    pedestal_second = values[8];
    pedestal_third  = values[9];
    reach           = values[10];
    for (int k = 0; k < BITS; k++) begin
      mismatch_p[k] = values[11 + k];
      mismatch_n[k] = values[11 + BITS + k];
    end
  end

  // SEEDED GAUSSIAN
  function automatic real gauss();
    real first, second;
    first  = ($random(seed) + 2147483648.5) / 4294967296.0;
    second = ($random(seed) + 2147483648.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // CONTROLLER
  logic       decision = 1'b0;
  logic       track, sample, hold, join_top, strobe, lp_sync;
  logic [8:0] dacp, dacn;

  // The front end reports its dummy off with HOLD low; the model has no delay there.
  logic       released;
  assign released = !hold;

  sar_logic logic_core (
    .clk(clk), .en(en), .lp(lp), .decision(decision), .released(released),
    .track(track), .sample(sample), .hold(hold), .join_top(join_top), .strobe(strobe),
    .lp_sync(lp_sync), .dacp(dacp), .dacn(dacn), .dout(dout), .valid(valid)
  );

  // DAC
  // DACP high takes its half from VREFH to VREFL and pulls TOP down, DACN low takes its half
  // from VREFL to VREFH and pushes TOP up. Each half-unit holds 1/1024 of the DAC.
  function automatic real dac_shift(input logic [8:0] p, input logic [8:0] n);
    real shift = 0.0;
    for (int k = 0; k < BITS; k++) begin
      if (p[k] === 1'b1) shift -= (2.0 ** k) / 1024.0 * (1.0 + mismatch_p[k]);
      if (n[k] === 1'b0) shift += (2.0 ** k) / 1024.0 * (1.0 + mismatch_n[k]);
    end
    return shift * reach * (vrefh - vrefl);
  endfunction

  // SAMPLER
  // The charge is kept as TOP less the DAC's shift at the sampling edge, so TOP follows the
  // DAC from there on.
  real charge = 0.0;
  real top;

  function automatic real pedestal(input real level);
    real x;
    x = level - 0.5 * (vrefh + vrefl);
    return pedestal_v + pedestal_gain * x + pedestal_second * x * x + pedestal_third * x * x * x;
  endfunction

  always @(negedge sample)
    charge = vin + pedestal(vin) + ktc_v * gauss() - dac_shift(dacp, dacn);

  always @* top = charge + dac_shift(dacp, dacn);

  // COMPARATOR
  // The latch keeps its last decision while STROBE is low.
  always @(posedge strobe)
    decision <= top > vtrip + offset_v + noise_v * gauss();

endmodule
