// Testbench that converts a list of input levels, one frame each, on the mahsar model.

`timescale 1ps / 1ps

module model_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       lp = 1'b0;
  real        vin = 0.0;
  logic [9:0] dout;
  logic       valid;

  mahsar_model adc (.clk(clk), .en(en), .lp(lp), .vin(vin), .dout(dout), .valid(valid));

  // INPUT LEVELS
  real    levels [$];
  string  input_file, code_file;
  integer handle, output_handle, taken;
  integer period_ps = 41667;
  real    level;

  initial begin
    if (!$value$plusargs("model_inputs=%s", input_file))
      $fatal(1, "model_tb: no +model_inputs=FILE");
    if (!$value$plusargs("model_codes=%s", code_file))
      $fatal(1, "model_tb: no +model_codes=FILE");
    void'($value$plusargs("clock_period_ps=%d", period_ps));
    handle = $fopen(input_file, "r");
    if (handle == 0)
      $fatal(1, "model_tb: cannot open %s", input_file);
    while ($fscanf(handle, "%f", level) == 1)
      levels.push_back(level);
    if (!$feof(handle))
      $fatal(1, "model_tb: %s holds a line that is not a number", input_file);
    $fclose(handle);
    if (levels.size() == 0)
      $fatal(1, "model_tb: %s holds no input level", input_file);
    output_handle = $fopen(code_file, "w");
    taken = 0;
    vin = levels[0];
  end

  // CLOCK AND ENABLE
  // EN rises after three cycles in reset.
  always #(period_ps / 2) clk = !clk;

  initial begin
    #1;
    repeat (3) @(posedge clk);
    #(period_ps / 5) en = 1'b1;
  end

  // FRAMES
  // Each result moves the input to the next level, half a cycle before the next frame tracks.
  // The first frame after EN is discarded by the controller, so it sees the first level too.
  always @(posedge valid) begin
    if ($isunknown(dout))
      $fatal(1, "model_tb: unknown code at %0t", $time);
    $fdisplay(output_handle, "%.6f %0d", levels[taken], dout);
    taken++;
    if (taken == levels.size()) begin
      $fclose(output_handle);
      $finish;
    end
    vin = levels[taken];
  end

endmodule
