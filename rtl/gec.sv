// Background gain estimate by dither correlation, and the rebuilt sample.
`timescale 1ns / 1ps

module gec #(
    parameter int LATENCY = 3,       // clocks from a dither bit leaving to its residue code arriving
    parameter int WINDOW_LOG2 = 22   // samples a correlation window, as a power of two
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dither_en,
    input  logic [7:0]         flash,     // thermometer code of the sample
    input  logic [9:0]         residue,   // backend code, two's complement, 1/1024 V
    output logic               dither,
    output logic [17:0]        sample,    // rebuilt input, two's complement, Vref/32768
    output logic [18:0]        gain       // interstage gain estimate, 2^-16
);

  localparam int AccumulatorWidth = WINDOW_LOG2 + 11;
  localparam int EstimateShift = WINDOW_LOG2 - 11;
  localparam logic [18:0] IdealGain = 19'd4 << 16;
  localparam logic [19:0] IdealReciprocal = 20'd1 << 18;
  localparam int GainLow = 2 << 16;
  localparam int GainHigh = 6 << 16;
  localparam int DivideSteps = 36;

  // PN GENERATOR
  dither_lfsr lfsr (
      .clk(clk),
      .rst_n(rst_n),
      .dither(dither)
  );

  // DITHER HISTORY
  // A slot is unknown until a bit has been shifted in after reset, so that codes
  // sampled before a reset are neither correlated nor given a dither term.
  logic [LATENCY-1:0] known_history;
  logic [LATENCY-1:0] enable_history;
  logic [LATENCY-1:0] dither_history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      known_history  <= '0;
      enable_history <= '0;
      dither_history <= '0;
    end else begin
      known_history  <= {known_history[LATENCY-2:0], 1'b1};
      enable_history <= {enable_history[LATENCY-2:0], dither_en};
      dither_history <= {dither_history[LATENCY-2:0], dither};
    end
  end

  logic tap_known, tap_enable, tap_dither;
  assign tap_known  = known_history[LATENCY-1];
  assign tap_enable = enable_history[LATENCY-1];
  assign tap_dither = dither_history[LATENCY-1];

  // CORRELATION
  // Ports are plain vectors, because the sign-off timer does not read signed ports.
  logic signed [9:0] code;
  assign code = residue;

  logic signed [AccumulatorWidth-1:0] accumulator;
  logic signed [AccumulatorWidth-1:0] widened;
  logic signed [AccumulatorWidth-1:0] term;
  logic signed [AccumulatorWidth-1:0] total;
  logic [WINDOW_LOG2-1:0] count;
  logic settled;  // low from dither off until the first whole window after its return

  assign widened = {{(AccumulatorWidth - 10){code[9]}}, code};
  assign term = tap_dither ? widened : -widened;
  assign total = accumulator + term;

  // The correlation is -32 G codes a sample, so the gain is the negated sum over
  // 2^(WINDOW_LOG2 + 5), rounded to 16 fraction bits.
  logic signed [AccumulatorWidth:0] negated;
  logic signed [AccumulatorWidth:0] estimate;
  logic estimate_sane;

  localparam logic signed [AccumulatorWidth:0] Half = 1 <<< (EstimateShift - 1);

  assign negated = -{total[AccumulatorWidth-1], total};
  assign estimate = (negated + Half) >>> EstimateShift;
  assign estimate_sane = estimate >= GainLow && estimate < GainHigh;

  logic start;
  logic [18:0] candidate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      count <= '0;
      settled <= 1'b1;
      start <= 1'b0;
      candidate <= IdealGain;
    end else begin
      start <= 1'b0;
      if (tap_known && !tap_enable) begin
        accumulator <= '0;
        count <= '0;
        settled <= 1'b0;
      end else if (tap_known) begin
        count <= count + 1'b1;
        if (&count) begin
          accumulator <= '0;
          settled <= 1'b1;
          if (settled && estimate_sane) begin
            candidate <= estimate[18:0];
            start <= 1'b1;
          end
        end else begin
          accumulator <= total;
        end
      end
    end
  end

  // RECIPROCAL
  // Restoring division of 2^36 by the gain, one quotient bit a clock, once a window.
  // The old gain and reciprocal serve until both are replaced together.
  logic busy;
  logic [5:0] step;
  logic [18:0] divisor;
  logic [19:0] remainder;
  logic [19:0] quotient;
  logic [19:0] reciprocal;
  logic [20:0] doubled;
  logic fits;

  assign doubled = {remainder, 1'b0};
  assign fits = doubled >= {2'b00, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      step <= '0;
      divisor <= IdealGain;
      remainder <= '0;
      quotient <= '0;
      gain <= IdealGain;
      reciprocal <= IdealReciprocal;
    end else if (start) begin
      busy <= 1'b1;
      step <= '0;
      divisor <= candidate;
      remainder <= 20'd1;
      quotient <= '0;
    end else if (busy) begin
      remainder <= fits ? 20'(doubled - {2'b00, divisor}) : doubled[19:0];
      quotient <= {quotient[18:0], fits};
      step <= step + 1'b1;
      if (step == 6'(DivideSteps - 1)) begin
        busy <= 1'b0;
        gain <= divisor;
        reciprocal <= {quotient[18:0], fits};
      end
    end
  end

  // REBUILD
  logic [3:0] ones;
  logic signed [4:0] level;
  logic signed [1:0] sign;
  logic signed [30:0] product;
  logic signed [16:0] fine;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + 4'(flash[i]);
  end

  assign level = $signed({1'b0, ones}) - 5'sd4;
  assign sign = !(tap_known && tap_enable) ? 2'sd0 : tap_dither ? 2'sd1 : -2'sd1;
  assign product = code * $signed({1'b0, reciprocal});
  assign fine = 17'((product + 31'sd8192) >>> 14);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sample <= '0;
    else sample <= 18'(level * 18'sd8192) + 18'(sign * 18'sd2048) + 18'(fine);
  end

endmodule
