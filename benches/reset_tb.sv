// Reset test of the GEC logic: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

  localparam int Latency = 3;
  localparam int WindowLog2 = 12;  // the least window the estimate's rounding allows
  localparam longint Clocks = 5 * (64'd1 << WindowLog2);

  logic clk = 1'b0;
  logic rst_n;  // unknown until the first reset, like every register
  logic dither_en = 1'b1;
  logic [7:0] flash = 8'h0f;
  logic [9:0] residue = '0;
  logic dither;
  logic [17:0] sample;
  logic [18:0] gain;

  gec #(
      .LATENCY(Latency),
      .WINDOW_LOG2(WindowLog2)
  ) correlator (
      .clk(clk),
      .rst_n(rst_n),
      .dither_en(dither_en),
      .flash(flash),
      .residue(residue),
      .dither(dither),
      .sample(sample),
      .gain(gain)
  );

  always #25 clk = !clk;

  // INPUTS
  // The residue carries the dither of three clocks before at a gain near 4, so that
  // windows complete and the divider runs within the test.
  logic [2:0] delayed = 3'b0;
  int noise;
  int seed = 7;

  always @(posedge clk) begin
    delayed <= {delayed[1:0], dither === 1'b1};
    noise = $random(seed) % 64;
    residue <= 10'((delayed[1] ? -128 : 128) + noise);
    flash <= 8'hff >> ($unsigned($random(seed)) % 9);
  end

  // CHECK
  bit armed = 1'b0;
  int unknown_outputs = 0;
  int checked = 0;
  int updates = 0;
  logic [18:0] last_gain;

  always @(negedge clk) begin
    if (armed) begin
      checked++;
      if (^{dither, sample, gain} === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 5)
          $display("unknown output at %0t: dither %b sample %b gain %b", $time, dither, sample, gain);
      end
      if (gain !== last_gain && rst_n) updates++;
      last_gain = gain;
    end
  end

  initial begin
    #60 rst_n = 1'b0;
    #1 armed = 1'b1;
    #100 rst_n = 1'b1;

    repeat (Clocks / 2) @(negedge clk);
    dither_en = 1'b0;
    repeat (100) @(negedge clk);
    dither_en = 1'b1;

    // reset in mid-run, away from a clock edge
    repeat (1000) @(negedge clk);
    #7 rst_n = 1'b0;
    #30 rst_n = 1'b1;

    repeat (Clocks / 2) @(negedge clk);
    $display("clocks = %0d", checked);
    $display("estimate_updates = %0d", updates);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
