// Writes the dither bits of rtl/dither_lfsr.sv, one a line, from reset on.
`timescale 1ns / 1ps

module dither_bits;

  logic clk = 0;
  logic rst_n = 1;
  logic dither;
  int count = 200;
  int file;
  string path = "dither_bits.txt";

  dither_lfsr lfsr (
      .clk(clk),
      .rst_n(rst_n),
      .dither(dither)
  );

  // bit 0 is the seed's, then one bit after each rising clock edge
  initial begin
    void'($value$plusargs("count=%d", count));
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    #1 rst_n = 0;
    #1 rst_n = 1;
    #1 $fdisplay(file, "%0d", dither);
    repeat (count - 1) begin
      #5 clk = 1;
      #1 $fdisplay(file, "%0d", dither);
      #4 clk = 0;
    end
    $fclose(file);
    $finish;
  end

endmodule
