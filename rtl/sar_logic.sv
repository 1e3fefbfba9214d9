// Conversion controller of the mahsar SAR ADC.

module sar_logic (
  input  logic       clk,
  input  logic       en,        // asynchronous, low holds the frame in reset
  input  logic       lp,        // asynchronous
  input  logic       decision,  // valid while clk is high
  input  logic       released,  // front end: dummy off, asynchronous
  output logic       track,
  output logic       sample,    // main switch, f0 to r1
  output logic       hold,
  output logic       join_top,  // JOIN pin (join is a keyword)
  output logic       strobe,
  output logic       lp_sync,
  output logic [8:0] dacp,
  output logic [8:0] dacn,
  output logic [9:0] dout,
  output logic       valid
);

  localparam logic [3:0] LAST = 4'd11;

  logic       en_meta, en_sync;
  logic       lp_meta;
  logic [3:0] cycle;
  logic       park;
  logic       sample_fall;
  logic       hold_rise, hold_fall;
  logic [8:0] dacp_code, dacn_code;
  logic       strobe_enable;
  logic       awake;    // wake frame started
  logic       running;  // conversion frames started
  logic       primed;   // one frame done since EN rose, so results count

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // PARK
  // With EN low the DAC goes to mid without the clock, but only once the
  // front end reports its dummy off, since TOP must not move under a
  // detached dummy gate. A stopped clock would otherwise leave TOP holding
  // the last code's charge, and the return at the restart would take it
  // below ground.
  assign park = !en && released;

  // CYCLE COUNTER
  always_ff @(posedge clk)
    if (!en_sync)
      cycle <= LAST;
    else if (cycle == LAST)
      cycle <= '0;
    else
      cycle <= cycle + 4'd1;

  // WAKE FRAME
  // The first 12 cycles after the synchroniser run no frame. The comparator
  // holds its reference side on VTRIP until the first TRACK, so the kick of
  // its bias turning on decays on the decoupled VTRIP before any sample.
  always_ff @(posedge clk)
    if (!en_sync) begin
      awake   <= 1'b0;
      running <= 1'b0;
    end else if (cycle == LAST) begin
      awake   <= 1'b1;
      running <= awake;
    end

  // LP MODE, TAKEN AT FRAME START
  always_ff @(posedge clk) begin
    lp_meta <= lp;
    if (!en_sync || cycle == LAST)
      lp_sync <= lp_meta;
  end

  // FRAME PHASES
  // Every phase flop takes en_sync into its D input, so a release of EN
  // close to a clock edge only ever meets a D equal to its reset value.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      track     <= 1'b0;
      hold_rise <= 1'b0;
    end else begin
      track     <= en_sync && awake && cycle == LAST;
      hold_rise <= en_sync && running && cycle != LAST;
    end

  always_ff @(negedge clk or negedge en)
    if (!en) begin
      sample_fall   <= 1'b0;
      hold_fall     <= 1'b0;
      join_top      <= 1'b0;
      strobe_enable <= 1'b0;
      primed        <= 1'b0;
    end else begin
      sample_fall   <= en_sync && awake && cycle == 4'd0;
      hold_fall     <= en_sync && running && cycle != LAST;
      join_top      <= en_sync && running && cycle >= 4'd1 && cycle <= 4'd10;
      strobe_enable <= en_sync && running && cycle >= 4'd1 && cycle <= 4'd10;
      primed        <= en_sync && (primed || (join_top && cycle == LAST));
    end

  // hold_rise spans r1 to r0 and hold_fall spans f0 to f11, so the two
  // never change together and the AND cannot glitch. The same holds for
  // track (r0 to r1) and sample_fall (f0 to f1).
  assign hold = hold_rise & hold_fall;

  // The main switch waits half a cycle after TRACK, while the DAC returns
  // to mid with TOP floating.
  assign sample = track & sample_fall;

  // The enable changes only while clk is low.
  assign strobe = clk & strobe_enable;

  // DAC CODE AND RESULT
  // EN falling stops the updates at once through join_top. The code
  // stays until park, so TOP never moves under the dummy.
  always_ff @(negedge clk or posedge park)
    if (park) begin
      dacp_code <= '0;
      dacn_code <= '1;
      dout      <= '0;
      valid     <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (cycle == 4'd0) begin
        dacp_code <= '0;
        dacn_code <= '1;
      end else if (join_top && cycle >= 4'd2 && cycle <= 4'd10) begin
        dacp_code[4'd10 - cycle] <= decision;
        dacn_code[4'd10 - cycle] <= decision;
      end else if (join_top && cycle == LAST && primed) begin
        dout  <= {dacp_code, decision};
        valid <= 1'b1;
      end
    end

  // RETURN TO MID
  // The DAC is at mid for the whole of TRACK. Its return at r0 comes half
  // a cycle after JOIN has opened and the dummy has turned off, and half a
  // cycle before the main switch closes, so TOP floats through it and the
  // input's 100 ohm supplies none of its charge. The register itself goes
  // to mid at f0, while track is high, so the gating never glitches.
  assign dacp = dacp_code & ~{9{track}};
  assign dacn = dacn_code | {9{track}};

endmodule
