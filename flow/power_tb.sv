// Conversions of the routed controller inside the ideal model, dumped for OpenSTA's power report.
`timescale 1ns / 1ps

module power_tb;

  localparam real VREFL = 0.2;
  localparam real LSB = 1.4 / 1024.0;
  localparam int FRAMES = 40;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       lp = 1'b0;
  real        vin = 0.9;
  real        period;
  logic [9:0] dout;
  logic       valid;
  string      vcd;
  integer     seed = 20261225;

  mahsar_model adc (.clk(clk), .en(en), .lp(lp), .vin(vin), .dout(dout), .valid(valid));

  initial begin
    if (!$value$plusargs("period_ns=%f", period))
      $fatal(1, "power_tb: no +period_ns=N");
    if (!$value$plusargs("lp=%b", lp))
      $fatal(1, "power_tb: no +lp=0|1");
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "power_tb: no +vcd=FILE");
    forever #(period / 2.0) clk = !clk;
  end

  // INPUTS
  // A new code centre at every result, drawn with a fixed seed.
  always @(posedge valid)
    vin = VREFL + ({$random(seed)} % 1024 + 0.5) * LSB;

  // SEQUENCE
  // The dump starts after the wake frame and the discarded frame and covers whole frames.
  int results = 0;
  always @(posedge valid) results++;

  initial begin
    #1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    en = 1'b1;
    repeat (14 + 12) @(posedge clk);
    $dumpfile(vcd);
    $dumpvars(2, adc.logic_core);
    repeat (12 * FRAMES) @(posedge clk);
    $dumpoff;
    if (results < FRAMES - 1)
      $fatal(1, "power_tb: %0d results in %0d frames", results, FRAMES);
    $finish;
  end

endmodule
