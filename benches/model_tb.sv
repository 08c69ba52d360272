// Coherent sine through the stage model and the GEC logic, with the last window recorded.
`timescale 1ns / 1ps

module model_tb;

  localparam int Latency = 3;
  localparam real Vref = 0.5;
  localparam real Pi = 3.141592653589793;

  // SETTINGS
  real cs_cf = 4.0;
  real cd_cf = 0.25;
  real a0 = 1e4;
  real beta = 0.2;
  real tau_ns = 2.5;
  real settle_ns = 19.0;
  real tail_ppm = 0.0;
  real offset_mv = 0.0;
  real th_mv[8];
  real noise_uv = 0.0;
  real gain = 0.0;
  int seed = 1;
  real fs_mhz = 20.0;
  int bin = 7457;
  real amp_dbfs = -1.0;
  longint samples = 4194304;
  int window = 16384;
  int dither_en_arg = 1;
  int gec_en = 1;
  string out = "model_window.txt";
  string trace = "";  // optional file for the correlation estimate as samples accumulate

  logic clk = 1'b0;
  logic rst_n;
  logic dither_en;
  real vin = 0.0;
  real amplitude, period_ns;

  logic dither;
  logic [7:0] flash;
  logic signed [9:0] code;
  logic signed [1:0] dither_sign;
  logic signed [17:0] sample;
  logic [18:0] gec_gain;
  logic [7:0] previous_flash;
  logic signed [1:0] previous_sign;
  logic signed [9:0] previous_code;

  stage_model #(.LATENCY(Latency)) stage (
      .clk(clk),
      .vin(vin),
      .dither(dither),
      .dither_en(dither_en),
      .cs_cf(cs_cf),
      .cd_cf(cd_cf),
      .a0(a0),
      .beta(beta),
      .tau_ns(tau_ns),
      .settle_ns(settle_ns),
      .tail_ppm(tail_ppm),
      .offset_mv(offset_mv),
      .th0_mv(th_mv[0]),
      .th1_mv(th_mv[1]),
      .th2_mv(th_mv[2]),
      .th3_mv(th_mv[3]),
      .th4_mv(th_mv[4]),
      .th5_mv(th_mv[5]),
      .th6_mv(th_mv[6]),
      .th7_mv(th_mv[7]),
      .noise_uv(noise_uv),
      .gain_force(gain),
      .seed(seed),
      .flash(flash),
      .code(code),
      .dither_sign(dither_sign)
  );

  gec #(.LATENCY(Latency)) correlator (
      .clk(clk),
      .rst_n(rst_n),
      .dither_en(dither_en),
      .flash(flash),
      .residue(code),
      .dither(dither),
      .sample(sample),
      .gain(gec_gain)
  );

  // RUN
  longint conversion = 0;
  longint recorded = 0;
  real tone[];
  int phase;
  int history[Latency + 1];  // tone index of the last conversions
  real rebuilt;
  int ones;
  real value;
  int file;
  int trace_file = 0;
  longint correlated = 0;
  longint dithered = 0;
  longint next_trace = 1024;

  initial begin
    for (int i = 0; i < 8; i++) th_mv[i] = 0.0;
    void'($value$plusargs("cs_cf=%f", cs_cf));
    void'($value$plusargs("cd_cf=%f", cd_cf));
    void'($value$plusargs("a0=%f", a0));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("tail_ppm=%f", tail_ppm));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    for (int i = 0; i < 8; i++)
      if ($value$plusargs($sformatf("th%0d_mv=%%f", i), value)) th_mv[i] = value;
    void'($value$plusargs("noise_uv=%f", noise_uv));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("fs_mhz=%f", fs_mhz));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("amp_dbfs=%f", amp_dbfs));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("dither_en=%d", dither_en_arg));
    void'($value$plusargs("gec_en=%d", gec_en));
    void'($value$plusargs("out=%s", out));

    dither_en = dither_en_arg != 0;
    amplitude = 0.5 * 10.0 ** (amp_dbfs / 20.0);
    period_ns = 1e3 / fs_mhz;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
    if ($value$plusargs("trace=%s", trace)) begin
      trace_file = $fopen(trace, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace);
    end

    rst_n = 1'b0;
    #(period_ns / 4) rst_n = 1'b1;
  end

  always #(period_ns / 2) clk = !clk;

  // Conversion m is taken at the rising edge after the falling edge that sets its
  // input. Its code reaches the correlator Latency clocks later and its rebuilt
  // sample one clock after that, so the falling edge m + Latency + 1 records it.
  // The tone is coherent over the recorded window, whose first sample has phase zero.
  // The tone repeats every window, so one period is tabled and looked up.
  initial begin
    #0;
    tone = new[window];
    for (int i = 0; i < window; i++) tone[i] = amplitude * $sin(2.0 * Pi * bin * i / window);
    phase = int'((window - samples % window) % window);
  end

  // Conversion m is taken at the rising edge after the falling edge that sets its
  // input. Its code reaches the correlator Latency clocks later and its rebuilt
  // sample one clock after that, so the falling edge m + Latency + 1 records it.
  always @(negedge clk) begin
    if (conversion >= samples + Latency + 1 && recorded < window) begin
      if (gec_en != 0) begin
        rebuilt = real'($signed(sample)) * Vref / 32768.0;
      end else begin
        ones = 0;
        for (int i = 0; i < 8; i++) ones += previous_flash[i];
        rebuilt = (ones - 4) * Vref / 4 + previous_sign * Vref / 16 + real'(previous_code) / 4096.0;
      end
      $fdisplay(file, "%.9e %.9e", tone[history[Latency]], rebuilt);
      recorded++;
      if (recorded == window) finish_run();
    end

    // The correlation over the first N dithered samples is the estimate that a window
    // of N samples would give, so its trace shows the convergence.
    if (trace_file != 0 && dither_sign != 0) begin
      correlated += code * dither_sign;
      dithered++;
      if (dithered == next_trace) begin
        $fdisplay(trace_file, "%0d %.9e", dithered, -real'(correlated) / (32.0 * dithered));
        next_trace *= 2;
      end
    end

    previous_flash = flash;
    previous_sign = dither_sign;
    previous_code = code;
    for (int i = Latency; i > 0; i--) history[i] = history[i-1];
    history[0] = phase;
    vin = tone[phase];
    phase = phase == window - 1 ? 0 : phase + 1;
    conversion++;
  end

  task automatic finish_run();
    $fclose(file);
    if (trace_file != 0) $fclose(trace_file);
    $display("model_gain = %.6f", stage.gain);
    $display("gec_gain = %.6f", real'(gec_gain) / 65536.0);
    $display("samples = %0d", samples);
    $finish;
  endtask

endmodule
