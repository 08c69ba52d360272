// Real-number first stage with an ideal 10-bit backend.
`timescale 1ns / 1ps

module stage_model #(
    parameter int LATENCY = 3  // clocks from the sampling edge to the backend code
) (
    input  logic              clk,
    input  real               vin,        // differential input, V
    input  logic              dither,
    input  logic              dither_en,
    input  real               cs_cf,
    input  real               cd_cf,
    input  real               a0,
    input  real               beta,
    input  real               tau_ns,
    input  real               settle_ns,
    input  real               tail_ppm,   // slow settling tail left after the window, signed
    input  real               offset_mv,
    input  real               th0_mv,     // threshold errors, ascending threshold order
    input  real               th1_mv,
    input  real               th2_mv,
    input  real               th3_mv,
    input  real               th4_mv,
    input  real               th5_mv,
    input  real               th6_mv,
    input  real               th7_mv,
    input  real               noise_uv,
    input  real               gain_force, // nonzero: this interstage gain replaces the equations
    input  int                seed,
    output logic [7:0]        flash,      // thermometer code of the sample, aligned with code
    output logic signed [9:0] code,       // backend code, 1/1024 V
    output logic signed [1:0] dither_sign // dither of the sample, aligned with code
);

  localparam real Vref = 0.5;
  localparam real Full = 0.5;  // backend range, V
  localparam real Lsb = 1.0 / 1024;

  real finite_gain, settling, gain, scale;
  real equations[7];  // inputs that gain and scale were last computed from
  int state;
  logic seeded = 1'b0;

  // CONVERSION
  logic [7:0] taken;
  real seen, residue;
  int k, r, quantized;

  logic [LATENCY-1:0][19:0] pipe = '0;  // flash, dither sign and code of the last samples

  always @(posedge clk) begin
    // GAIN
    // Recomputed only when an input moves, because every system function call is
    // slow in Icarus and a run takes millions of clocks.
    if (!seeded || cs_cf != equations[0] || a0 != equations[1] || beta != equations[2] ||
        tau_ns != equations[3] || settle_ns != equations[4] || gain_force != equations[5] ||
        tail_ppm != equations[6]) begin
      equations[0] = cs_cf;
      equations[1] = a0;
      equations[2] = beta;
      equations[3] = tau_ns;
      equations[4] = settle_ns;
      equations[5] = gain_force;
      equations[6] = tail_ppm;
      finite_gain = a0 * beta / (1.0 + a0 * beta);
      settling = 1.0 - $exp(-settle_ns / tau_ns) + tail_ppm * 1e-6;
      gain = gain_force != 0.0 ? gain_force : cs_cf * finite_gain * settling;
      scale = gain / cs_cf;
    end

    if (!seeded) begin
      state = seed;
      seeded = 1'b1;
    end

    // FLASH
    seen = vin;
    if (noise_uv != 0.0) seen += noise_uv * 1e-6 * real'($dist_normal(state, 0, 1 << 20)) / 1048576.0;

    taken[0] = seen > -0.4375 + th0_mv * 1e-3;
    taken[1] = seen > -0.3125 + th1_mv * 1e-3;
    taken[2] = seen > -0.1875 + th2_mv * 1e-3;
    taken[3] = seen > -0.0625 + th3_mv * 1e-3;
    taken[4] = seen > 0.0625 + th4_mv * 1e-3;
    taken[5] = seen > 0.1875 + th5_mv * 1e-3;
    taken[6] = seen > 0.3125 + th6_mv * 1e-3;
    taken[7] = seen > 0.4375 + th7_mv * 1e-3;
    k = taken[0] + taken[1] + taken[2] + taken[3] + taken[4] + taken[5] + taken[6] + taken[7] - 4;

    // RESIDUE AND BACKEND
    r = dither_en ? (dither === 1'b1 ? 1 : -1) : 0;
    residue = gain * (seen - k * Vref / 4) - cd_cf * Vref * scale * r + offset_mv * 1e-3 / beta;

    if (residue > Full) residue = Full;
    if (residue < -Full) residue = -Full;
    quantized = int'(residue / Lsb);
    if (quantized > 511) quantized = 511;
    if (quantized < -512) quantized = -512;

    pipe <= {pipe[LATENCY-2:0], taken, 2'(r), 10'(quantized)};
  end

  assign {flash, dither_sign, code} = pipe[LATENCY-1];

endmodule
