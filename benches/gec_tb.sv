// Self-checking bench of the GEC logic around the stage model.
`timescale 1ns / 1ps

module gec_tb;

  localparam int Latency = 3;
  localparam int WindowLog2 = 16;
  localparam longint Window = 64'd1 << WindowLog2;
  localparam int Shift = WindowLog2 - 11;
  localparam real Vref = 0.5;
  localparam real Pi = 3.141592653589793;
  localparam real PeriodNs = 50.0;
  localparam int Tone = 16384;
  localparam int Bin = 7457;
  localparam logic [22:0] Seed = 23'h2B_5E1D;

  // The plan's 0.06% sigma at 2^22 samples grows as the root of the shorter window;
  // four sigma is the tolerance.
  localparam real Tolerance = 4.0 * 0.0006 * $sqrt(2.0 ** (22 - WindowLog2));

  // STAGE SETTINGS
  real true_gain = 3.85;
  real offset_mv = 2.0;    // OTA offset at the budget's limit
  real th_mv[8];

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dither_en = 1'b1;
  real vin = 0.0;

  logic dither;
  logic [7:0] flash;
  logic signed [9:0] code;
  logic signed [1:0] dither_sign;
  logic [17:0] sample;
  logic [18:0] gain;

  stage_model #(.LATENCY(Latency)) stage (
      .clk(clk),
      .vin(vin),
      .dither(dither),
      .dither_en(dither_en),
      .cs_cf(4.0),
      .cd_cf(0.25),
      .a0(1e4),
      .beta(0.2),
      .tau_ns(2.5),
      .settle_ns(19.0),
      .tail_ppm(0.0),
      .offset_mv(offset_mv),
      .th0_mv(th_mv[0]),
      .th1_mv(th_mv[1]),
      .th2_mv(th_mv[2]),
      .th3_mv(th_mv[3]),
      .th4_mv(th_mv[4]),
      .th5_mv(th_mv[5]),
      .th6_mv(th_mv[6]),
      .th7_mv(th_mv[7]),
      .noise_uv(0.0),
      .gain_force(true_gain),
      .seed(1),
      .flash(flash),
      .code(code),
      .dither_sign(dither_sign)
  );

  gec #(
      .LATENCY(Latency),
      .WINDOW_LOG2(WindowLog2)
  ) correlator (
      .clk(clk),
      .rst_n(rst_n),
      .dither_en(dither_en),
      .flash(flash),
      .residue(code),
      .dither(dither),
      .sample(sample),
      .gain(gain)
  );

  always #(PeriodNs / 2) clk = !clk;

  // CHECK RECORD
  int failures = 0;
  string case_name = "start";

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic check(input string name, input bit pass, input string detail);
    $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    if (!pass) failures++;
  endtask

  // REFERENCE CORRELATOR
  // Built from the stage's own record of the dither it applied, not from the logic.
  longint reference_sum = 0;
  longint reference_count = 0;
  bit reference_settled = 1'b1;
  int unknown = 0;
  int windows = 0;         // windows completed, dropped or not
  int updates = 0;         // windows expected to update the estimate
  longint expected = 4 << 16;
  int due = -1;            // clocks until the pending update must show
  real due_gain;
  string due_case;

  always @(negedge rst_n) begin
    reference_sum = 0;
    reference_count = 0;
    reference_settled = 1'b1;
    unknown = Latency;
    due = -1;
  end

  // MONITORS
  // Each falling edge sees the stage's outputs that the logic takes at the next rising
  // edge, and the logic's rebuilt sample of the previous one.
  bit started = 1'b0;
  logic [22:0] lfsr = Seed;
  logic [7:0] last_flash;
  logic signed [9:0] last_code;
  logic signed [1:0] last_sign;
  bit last_known = 1'b0;
  int last_phase;
  real last_gain;
  int phase = 0;
  int phase_history[Latency];
  real gain_history[Latency];  // true gain of the last samples
  real last_true;
  real tone[Tone];
  int ones;
  real built, wanted, error, bound;
  logic [18:0] held;
  bit held_valid = 1'b0;
  int unknown_bits = 0, lfsr_misses = 0, rebuild_misses = 0, input_misses = 0, stray_updates = 0;
  longint rebuilt_count = 0;
  real worst_input = 0.0;

  initial for (int i = 0; i < Tone; i++) tone[i] = 0.5 * 10.0 ** (-1.0 / 20.0) * $sin(2.0 * Pi * Bin * i / Tone);

  always @(negedge clk) begin
    if (started) begin
      // unknown outputs
      if (^{dither, sample, gain} === 1'bx) begin
        unknown_bits++;
        if (unknown_bits <= 3) $display("  unknown output at %0t: dither %b sample %h gain %h", $time, dither, sample, gain);
      end

      // dither sequence
      if (dither !== lfsr[22]) begin
        lfsr_misses++;
        if (lfsr_misses <= 3) $display("  dither %b against the LFSR's %b at %0t", dither, lfsr[22], $time);
      end

      // rebuilt sample of the previous clock
      if (last_known && rst_n) begin
        ones = 0;
        for (int i = 0; i < 8; i++) ones += last_flash[i];
        built = real'($signed(sample)) * Vref / 32768.0;
        wanted = (ones - 4) * Vref / 4 + last_sign * Vref / 16 + real'(last_code) / 1024.0 / last_gain;
        if (magnitude(built - wanted) > 3.0 * Vref / 32768.0) begin
          rebuild_misses++;
          if (rebuild_misses <= 3) $display("  rebuilt %.6f V against %.6f V at %0t", built, wanted, $time);
        end

        // Codes are rounded to half an LSB, the OTA offset stays, and the estimate in use
        // may differ from the true gain.
        error = built - tone[last_phase];
        bound = 0.5 / 1024.0 / last_true + offset_mv * 1e-3 / 0.2 / last_true
              + magnitude(1.0 / last_gain - 1.0 / last_true) * 0.5 + 3.0 * Vref / 32768.0;
        if (magnitude(error) > bound) begin
          input_misses++;
          if (input_misses <= 3) $display("  rebuilt %.6f V against an input of %.6f V at %0t", built, tone[last_phase], $time);
        end
        if (magnitude(error) > worst_input) worst_input = magnitude(error);
        rebuilt_count++;
      end

      // estimate changes only when a window says so
      if (held_valid && gain !== held && due < 0 && rst_n) begin
        stray_updates++;
        $display("  estimate moved from %.5f to %.5f with no window due at %0t", held / 65536.0, gain / 65536.0, $time);
      end
      held = gain;
      held_valid = 1'b1;
      if (due > 0) due--;
      if (due == 0) begin
        check($sformatf("%s estimate equals the reference", due_case), gain == expected,
              $sformatf("logic %.6f, reference %.6f", gain / 65536.0, expected / 65536.0));
        check($sformatf("%s estimate", due_case), magnitude(gain / 65536.0 / due_gain - 1.0) <= Tolerance,
              $sformatf("%.5f against %.4f, tolerance %.2f%%", gain / 65536.0, due_gain, 100.0 * Tolerance));
        due = -1;
      end
    end

    // reference correlation of the sample taken at the next rising edge
    last_known = started && unknown == 0;
    if (unknown > 0) begin
      unknown--;
    end else if (dither_sign == 0) begin
      reference_sum = 0;
      reference_count = 0;
      reference_settled = 1'b0;
    end else begin
      reference_sum += dither_sign * code;
      reference_count++;
      if (reference_count == Window) begin
        windows++;
        if (reference_settled) begin
          updates++;
          expected = (-reference_sum + (64'sd1 <<< (Shift - 1))) >>> Shift;
          due = 2 + 36 + 1;
          due_gain = true_gain;
          due_case = case_name;
        end
        reference_settled = 1'b1;
        reference_sum = 0;
        reference_count = 0;
      end
    end

    last_flash = flash;
    last_code = code;
    last_sign = dither_sign;
    last_gain = gain / 65536.0;
    last_phase = phase_history[Latency-1];
    last_true = gain_history[Latency-1];
    for (int i = Latency - 1; i > 0; i--) begin
      phase_history[i] = phase_history[i-1];
      gain_history[i] = gain_history[i-1];
    end
    phase_history[0] = phase;
    gain_history[0] = true_gain;
    lfsr = {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    vin = tone[phase];
    phase = (phase + 1) % Tone;
  end

  // SEQUENCE
  task automatic clocks(input longint count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_windows(input int count);
    int target;
    target = windows + count;
    while (windows < target) @(negedge clk);
  endtask

  task automatic wait_due();
    while (due >= 0) @(negedge clk);
  endtask

  task automatic pulse_reset();
    @(negedge clk);
    #1 rst_n = 1'b0;
    lfsr = Seed;
    @(negedge clk);
    check($sformatf("%s: gain during reset", case_name), gain == 19'd4 << 16, $sformatf("%.5f", gain / 65536.0));
    check($sformatf("%s: sample during reset", case_name), sample == 0, $sformatf("%0d", $signed(sample)));
    #1 rst_n = 1'b1;
  endtask

  logic [18:0] kept;

  initial begin
    for (int i = 0; i < 8; i++) th_mv[i] = (i % 2 == 0 ? 8.0 : -8.0) + i;
    $display("window = %0d samples, estimate tolerance = %.2f%%", Window, 100.0 * Tolerance);

    case_name = "gain 3.85";
    true_gain = 3.85;
    pulse_reset();
    started = 1'b1;
    wait_windows(1);

    case_name = "gain 4.00";
    true_gain = 4.00;
    wait_windows(1);

    case_name = "gain 4.02";
    true_gain = 4.02;
    wait_windows(1);
    wait_due();

    case_name = "dither off";
    clocks(1000);
    kept = gain;
    dither_en = 1'b0;
    true_gain = 3.85;
    clocks(2 * Window + 100);
    check("dither off: estimate held", gain == kept, $sformatf("%.5f against %.5f", gain / 65536.0, kept / 65536.0));
    check("dither off: accumulator cleared", correlator.accumulator == 0 && correlator.count == 0,
          $sformatf("accumulator %0d, count %0d", correlator.accumulator, correlator.count));

    case_name = "dither returned";
    dither_en = 1'b1;
    wait_windows(1);
    clocks(50);
    check("dither returned: first window dropped", gain == kept && updates == 3,
          $sformatf("%.5f against %.5f held", gain / 65536.0, kept / 65536.0));
    wait_windows(1);
    wait_due();

    case_name = "enable toggled";
    true_gain = 4.02;
    clocks(Window / 3);
    kept = gain;
    dither_en = 1'b0;
    clocks(5);
    dither_en = 1'b1;
    clocks(Window / 2);
    dither_en = 1'b0;
    clocks(1);
    dither_en = 1'b1;
    wait_windows(1);
    clocks(50);
    check("enable toggled: first window dropped", gain == kept && updates == 4,
          $sformatf("%.5f against %.5f held", gain / 65536.0, kept / 65536.0));
    wait_windows(1);
    wait_due();

    case_name = "reset mid-run";
    true_gain = 3.85;
    clocks(Window / 2);
    pulse_reset();
    check("reset mid-run: ideal gain loaded", gain == 19'd4 << 16, $sformatf("%.5f", gain / 65536.0));
    wait_windows(1);
    wait_due();

    check("sequence reached its six updating windows", updates == 6, $sformatf("%0d", updates));
    check("no unknown output", unknown_bits == 0, $sformatf("%0d clocks", unknown_bits));
    check("dither follows the LFSR", lfsr_misses == 0, $sformatf("%0d misses", lfsr_misses));
    check("rebuilt sample against the estimate in use", rebuild_misses == 0,
          $sformatf("%0d of %0d samples", rebuild_misses, rebuilt_count));
    check("rebuilt sample against the input", input_misses == 0,
          $sformatf("%0d of %0d samples, worst %.3f mV", input_misses, rebuilt_count, 1e3 * worst_input));
    check("estimate moves only at a window", stray_updates == 0, $sformatf("%0d moves", stray_updates));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
