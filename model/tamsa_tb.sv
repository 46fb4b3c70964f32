`timescale 1s / 1fs

module tamsa_tb;

  `include "tamsa_phases.svh"

  localparam real VDD = 1.8;
  localparam real VICM0 = 0.9;
  localparam real VOCM = 0.85;
  localparam integer CYCLES = 401;
  localparam integer CHECKS = 20;

  // Every read falls on an output update 0.5 ns apart, and comes 1 fs after it.
  localparam real OUTPUT_STEP = 0.5e-9;
  localparam real LATE = 1.0e-15;

  real phi1 = 0.0, phi1e = 0.0, phi2 = 0.0;
  real offset_p, offset_n, gain_p, gain_n, settle_p, settle_n;
  real slew_p, slew_n, common_p, common_n, noise_p, noise_n, tail_p, tail_n, level_p, level_n;
  real offset_outp, offset_outn, gain_outp, gain_outn, settle_outp, settle_outn;
  real slew_outp, slew_outn, common_outp, common_outn, noise_outp, noise_outn;
  real tail_outp, tail_outn, level_outp, level_outn;

  integer cycle = 0;
  integer checks = 0, failures = 0;
  event hold_start, reset_start;

  // devices under test, each with the parameters that its check needs
  tamsa #(.STEP(OUTPUT_STEP), .VOS(2.0e-3), .BETA(0.5), .GAIN(1.0e9), .ACM(0.0))
    offset_dut (.vinp(offset_p), .vinn(offset_n), .voutp(offset_outp), .voutn(offset_outn),
                .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .GAIN(100.0), .BETA(0.5), .VOS(0.0), .ACM(0.0))
    gain_dut (.vinp(gain_p), .vinn(gain_n), .voutp(gain_outp), .voutn(gain_outn),
              .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .TAU(4.0e-9), .TAU_RESET(2.0e-9), .SLEW(1.0e12), .GAIN(1.0e9),
          .BETA(1.0), .VOS(0.0), .ACM(0.0))
    settle_dut (.vinp(settle_p), .vinn(settle_n), .voutp(settle_outp), .voutn(settle_outn),
                .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .TAU(1.0e-9), .TAU_RESET(0.5e-9), .SLEW(1.0e8), .GAIN(1.0e9),
          .BETA(1.0), .VOS(0.0), .ACM(0.0))
    slew_dut (.vinp(slew_p), .vinn(slew_n), .voutp(slew_outp), .voutn(slew_outn),
              .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .ACM(0.01), .GAIN(1.0e9), .BETA(1.0), .VOS(0.0))
    common_dut (.vinp(common_p), .vinn(common_n), .voutp(common_outp), .voutn(common_outn),
                .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .NOISE(1), .SEED(7), .TEMP(300.0), .CS(1.0e-12), .BETA(0.5),
          .GAIN(1.0e9), .VOS(0.0), .ACM(0.0))
    noise_dut (.vinp(noise_p), .vinn(noise_n), .voutp(noise_outp), .voutn(noise_outn),
               .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .TAU(1.0e-9), .TAU2(10.0e-9), .W2(0.01), .TAU_RESET(0.5e-9),
          .SLEW(1.0e12), .GAIN(1.0e9), .BETA(1.0), .VOS(0.0), .ACM(0.0))
    tail_dut (.vinp(tail_p), .vinn(tail_n), .voutp(tail_outp), .voutn(tail_outn),
              .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  tamsa #(.STEP(OUTPUT_STEP), .ACM(0.01), .ACM_S(0.02), .ACM_SS(0.05), .GAIN(1.0e9), .BETA(1.0),
          .VOS(0.0))
    level_dut (.vinp(level_p), .vinn(level_n), .voutp(level_outp), .voutn(level_outn),
               .phi1(phi1), .phi1e(phi1e), .phi2(phi2));

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance, input real scale, input string unit);
    checks = checks + 1;
    if (finite(value) && (value > expected ? value - expected : expected - value) <= tolerance)
      $display("PASS %s: %.4f %s, expected %.4f +- %.4f", name, value * scale, unit,
               expected * scale, tolerance * scale);
    else begin
      failures = failures + 1;
      $display("FAIL %s: %.4f %s, expected %.4f +- %.4f", name, value * scale, unit,
               expected * scale, tolerance * scale);
    end
  endtask

  function automatic real differential(input real outp, input real outn);
    return outp - outn;
  endfunction

  // A NaN or an infinity in any output makes the sum one too.
  integer unknowns = 0;

  always @(offset_outp or offset_outn or gain_outp or gain_outn or settle_outp or settle_outn
           or slew_outp or slew_outn or common_outp or common_outn or noise_outp or noise_outn
           or tail_outp or tail_outn or level_outp or level_outn)
    if (!finite(offset_outp + offset_outn + gain_outp + gain_outn + settle_outp + settle_outn
                + slew_outp + slew_outn + common_outp + common_outn + noise_outp + noise_outn
                + tail_outp + tail_outn + level_outp + level_outn)) begin
      if (unknowns == 0) $display("FAIL unknown output at %.3f ns", $realtime * 1.0e9);
      unknowns = unknowns + 1;
    end

  task automatic drive(output real p, output real n, input real differential, input real common);
    p = common + differential / 2.0;
    n = common - differential / 2.0;
  endtask

  // inputs of each cycle, set 10 ns into it while phi1e is high
  task automatic set_inputs(input integer index);
    drive(offset_p, offset_n, 0.0, VICM0);
    drive(gain_p, gain_n, index == 2 ? -0.4 : 0.4, VICM0);
    drive(settle_p, settle_n, 0.4, VICM0);
    drive(slew_p, slew_n, 0.5, VICM0);
    drive(common_p, common_n, 0.0, index == 1 ? 1.05 : index == 2 ? 0.75 : VICM0);
    drive(noise_p, noise_n, 0.0, VICM0);
    drive(tail_p, tail_n, 0.4, VICM0);
    drive(level_p, level_n, index == 1 || index == 2 ? 0.4 : -0.4,
          index == 1 || index == 3 ? 1.05 : index == 2 || index == 4 ? 0.75 : VICM0);
  endtask

  // phases and inputs on the grid
  initial begin : stimulus
    integer step, index;
    real next;
    draw_phases(VDD);
    set_inputs(0);
    for (step = 0; step <= CYCLES * PERIOD_STEPS; step = step + 1) begin
      index = step % PERIOD_STEPS;
      if (index == 200) set_inputs(step / PERIOD_STEPS);
      next = phi1_wave[index];
      if (next != phi1) begin
        if (phi1 < VDD / 2.0 && next >= VDD / 2.0) -> reset_start;
        phi1 = next;
      end
      if (phi1e_wave[index] != phi1e) phi1e = phi1e_wave[index];
      next = phi2_wave[index];
      if (next != phi2) begin
        if (phi2 < VDD / 2.0 && next >= VDD / 2.0) -> hold_start;
        phi2 = next;
      end
      #(GRID);
    end
  end

  // held values of each cycle
  real offset_held, gain_high, gain_low, common_high, common_low, common_mid;
  real settle_4ns, slew_2ns, slew_5ns, slew_held, reset_500ps, tail_20ns;
  real level_high[1:4];
  real noise_held, noise_sum = 0.0, noise_squares = 0.0;
  integer noise_count = 0;

  always @(hold_start) begin
    #(2.0e-9 + LATE);
    if (cycle == 2) slew_2ns = differential(slew_outp, slew_outn);
    #(2.0e-9);
    if (cycle == 2) settle_4ns = differential(settle_outp, settle_outn);
    #(1.0e-9);
    if (cycle == 2) slew_5ns = differential(slew_outp, slew_outn);
    #(15.0e-9);
    if (cycle == 2) tail_20ns = differential(tail_outp, tail_outn);
    #(20.0e-9);
    check_common_mode;
    if (cycle == 2) offset_held = differential(offset_outp, offset_outn);
    if (cycle == 1) gain_high = differential(gain_outp, gain_outn);
    if (cycle == 2) gain_low = differential(gain_outp, gain_outn);
    if (cycle == 1) common_high = differential(common_outp, common_outn);
    if (cycle == 2) common_low = differential(common_outp, common_outn);
    if (cycle == 3) common_mid = differential(common_outp, common_outn);
    if (cycle == 2) slew_held = differential(slew_outp, slew_outn);
    if (cycle >= 1 && cycle <= 4)
      level_high[cycle] = differential(level_outp, level_outn) - (cycle <= 2 ? 0.4 : -0.4);
    if (cycle >= 1) begin
      noise_held = differential(noise_outp, noise_outn);
      noise_sum = noise_sum + noise_held;
      noise_squares = noise_squares + noise_held ** 2;
      noise_count = noise_count + 1;
    end
    cycle = cycle + 1;
  end

  always @(reset_start) begin
    #(0.5e-9 + LATE);
    if (cycle == 3) reset_500ps = differential(slew_outp, slew_outn);
  end

  real common_mode_error = 0.0;

  task automatic check_common_mode;
    real error;
    error = (offset_outp + offset_outn) / 2.0 - VOCM;
    if (error < 0.0) error = -error;
    if (!(error <= common_mode_error)) common_mode_error = error;
  endtask

  // The tolerance of each parameter's check is below half the change that doubling, halving
  // or negating that parameter makes.
  initial begin : judge
    real mean, sigma;
    #((CYCLES * PERIOD_STEPS + 1) * GRID);

    // offset: (VOS / BETA) / (1 + 1/(GAIN BETA)) at zero input
    check("offset", offset_held, 4.0e-3, 0.2e-3, 1.0e3, "mV");

    // gain error: 1/(1 + GAIN BETA) with GAIN BETA = 50, from +-0.4 V
    check("gain error", 1.0 - (gain_high - gain_low) / 0.8, 1.0 / 51.0, 0.5e-3, 100.0, "%");
    check("gain", gain_high, 0.4 * 50.0 / 51.0, 0.2e-3, 1.0e3, "mV");

    // settling: 0.4 (1 - exp(-1)) one TAU of 4 ns after hold start
    check("time constant", settle_4ns, 0.4 * (1.0 - $exp(-1.0)), 1.0e-3, 1.0e3, "mV");

    // slewing at 0.1 V/ns until 0.1 V from the final 0.5 V, joined at 4 ns
    check("slew", slew_2ns, 0.2, 2.0e-3, 1.0e3, "mV");
    check("slew joint", slew_5ns, 0.5 - 0.1 * $exp(-1.0), 2.0e-3, 1.0e3, "mV");
    check("slew final", slew_held, 0.5, 0.1e-3, 1.0e3, "mV");

    // reset: exp(-1) of the held 0.5 V one TAU_RESET after phi1 rises
    check("reset", reset_500ps, 0.5 * $exp(-1.0), 2.0e-3, 1.0e3, "mV");

    // slow tail: W2 of the 0.4 V step left after 20 ns of TAU2 = 10 ns, exp(-20) of TAU = 1 ns
    check("slow tail", 0.4 - tail_20ns, 0.4 * 0.01 * $exp(-2.0), 0.1e-3, 1.0e3, "mV");

    // common-mode gain: ACM (vcs - VICM0) at 1.05, 0.75 and 0.90 V
    check("common-mode gain, 1.05 V", common_high, 1.5e-3, 0.2e-3, 1.0e3, "mV");
    check("common-mode gain, 0.75 V", common_low, -1.5e-3, 0.2e-3, 1.0e3, "mV");
    check("common-mode gain, 0.90 V", common_mid, 0.0, 0.2e-3, 1.0e3, "mV");

    // common-mode gain at +-0.4 V: (0.01 + 0.02 vs + 0.05 vs^2) (vcs - VICM0), 0.026 at +0.4 V
    // and 0.010 at -0.4 V
    check("common-mode gain, +0.4 V at 1.05 V", level_high[1], 3.9e-3, 0.2e-3, 1.0e3, "mV");
    check("common-mode gain, +0.4 V at 0.75 V", level_high[2], -3.9e-3, 0.2e-3, 1.0e3, "mV");
    check("common-mode gain, -0.4 V at 1.05 V", level_high[3], 1.5e-3, 0.2e-3, 1.0e3, "mV");
    check("common-mode gain, -0.4 V at 0.75 V", level_high[4], -1.5e-3, 0.2e-3, 1.0e3, "mV");

    // kT/C: sqrt(2 k T / (BETA CS)) = 128.7 uV over 400 holds; doubling CS, BETA or TEMP
    // moves it by 29 or 41 %
    mean = noise_sum / noise_count;
    sigma = $sqrt(noise_squares / noise_count - mean ** 2);
    check("kT/C sigma", sigma, 128.7e-6, 15.0e-6, 1.0e6, "uV");
    check("kT/C mean", mean, 0.0, 25.0e-6, 1.0e6, "uV");

    check("output common mode", common_mode_error, 0.0, 1.0e-9, 1.0e6, "uV");
    check("outputs not a number", unknowns, 0.0, 0.0, 1.0, "times");

    if (checks != CHECKS || noise_count != CYCLES - 1) begin
      $display("FAIL count: %0d checks of %0d, %0d kT/C holds of %0d", checks, CHECKS,
               noise_count, CYCLES - 1);
      failures = failures + 1;
    end
    if (failures) begin
      $display("FAIL tamsa_tb: %0d failed", failures);
      $fatal(1, "tamsa_tb failed");
    end
    $display("PASS tamsa_tb: %0d checks", checks);
    $finish;
  end

endmodule
