`timescale 1s / 1fs

module tamsa_record_tb #(
  parameter real TAU = 2.5e-9,
  parameter real SLEW = 4.0e8,
  parameter real GAIN = 1800.0,
  parameter real BETA = 0.83,
  parameter real CS = 2.45e-12,
  parameter real VOS = 0.0,
  parameter real ACM = 1.0e-3,
  parameter real ACM_S = 0.0,
  parameter real ACM_SS = 0.0,
  parameter real VICM0 = 0.9,
  parameter real VOCM = 0.85,
  parameter real VDD = 1.8,
  parameter real TEMP = 300.15,
  parameter real TAU_RESET = 1.0e-9,
  parameter real TAU2 = 20.0e-9,
  parameter real W2 = 0.0,
  parameter real STEP = 0.1e-9,
  parameter integer SEED = 1,
  parameter integer NOISE = 0
);

  `include "tamsa_phases.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD = PERIOD_STEPS * GRID;
  localparam real HOLD_DELAY = 40.0e-9;

  // The held output is read 1 fs after hold start + 40 ns, after the model's update there.
  localparam real LATE = 1.0e-15;

  // Inputs change every 0.5 ns, and at every grid point where a phase moves, so that the
  // model samples the input of the very instant at which phi1e passes VDD/2.
  localparam integer INPUT_STEPS = 10;

  real vinp = VICM0, vinn = VICM0, phi1 = 0.0, phi1e = 0.0, phi2 = 0.0;
  real voutp, voutn;

  tamsa #(
    .TAU(TAU), .SLEW(SLEW), .GAIN(GAIN), .BETA(BETA), .CS(CS), .VOS(VOS), .ACM(ACM),
    .ACM_S(ACM_S), .ACM_SS(ACM_SS),
    .VICM0(VICM0), .VOCM(VOCM), .VDD(VDD), .TEMP(TEMP), .TAU_RESET(TAU_RESET), .TAU2(TAU2),
    .W2(W2), .STEP(STEP), .SEED(SEED), .NOISE(NOISE)
  ) dut (.vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .phi1(phi1), .phi1e(phi1e),
         .phi2(phi2));

  // options
  string held_path, stimulus_path;
  integer cycles;
  bit tone, ramp, from_file;
  real frequency = 1983.0 / 4096.0 / PERIOD;
  real amplitude = 0.5;
  real common = VICM0;
  real ramp_from = -0.5, ramp_to = 0.5;

  // piecewise-linear input
  real point_time[$], point_p[$], point_n[$];
  integer point = 0;

  task read_stimulus(input string path);
    integer handle, count, number;
    real t, p, n;
    reg [8 * 1024 - 1:0] line;
    string rest;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "stimulus %s: no such file", path);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      if ($sscanf(line, "%s", rest) > 0) begin
        count = $sscanf(line, "%f %f %f %s", t, p, n, rest);
        if (count != 3) $fatal(1, "stimulus %s:%0d: not three numbers: %0s", path, number, line);
        if (point_time.size() > 0 && t < point_time[point_time.size() - 1])
          $fatal(1, "stimulus %s:%0d: time goes back", path, number);
        point_time.push_back(t);
        point_p.push_back(p);
        point_n.push_back(n);
      end
    end
    $fclose(handle);
    if (point_time.size() == 0) $fatal(1, "stimulus %s: no points", path);
  endtask

  task read_options;
    integer given;
    if (!$value$plusargs("held=%s", held_path)) $fatal(1, "+held=FILE is missing");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "+cycles=N is missing");
    tone = $test$plusargs("tone");
    ramp = $test$plusargs("ramp");
    from_file = $value$plusargs("stimulus=%s", stimulus_path);
    if (tone + ramp + from_file != 1)
      $fatal(1, "give exactly one of +tone, +ramp and +stimulus=FILE");
    given = $value$plusargs("frequency=%f", frequency);
    given = $value$plusargs("amplitude=%f", amplitude);
    given = $value$plusargs("common=%f", common);
    given = $value$plusargs("from=%f", ramp_from);
    given = $value$plusargs("to=%f", ramp_to);
    if (from_file) read_stimulus(stimulus_path);
  endtask

  // inputs at time t: each source gives vinp and vinn
  task set_inputs(input real t);
    real fraction, differential;
    if (from_file) begin
      while (point < point_time.size() - 1 && t >= point_time[point + 1]) point = point + 1;
      if (t <= point_time[point] || point == point_time.size() - 1) begin
        vinp = point_p[point];
        vinn = point_n[point];
      end else begin
        fraction = (t - point_time[point]) / (point_time[point + 1] - point_time[point]);
        vinp = point_p[point] + fraction * (point_p[point + 1] - point_p[point]);
        vinn = point_n[point] + fraction * (point_n[point + 1] - point_n[point]);
      end
    end else begin
      if (tone) differential = amplitude * $sin(2.0 * PI * frequency * t);
      else differential = ramp_from + (ramp_to - ramp_from) * t / (cycles * PERIOD);
      vinp = common + differential / 2.0;
      vinn = common - differential / 2.0;
    end
  endtask

  // phases and inputs on the grid, with the sampled input and hold start taken as the model
  // takes them
  real sampled_vid, sampled_vic, start, held_vid, held_vic;
  integer held_file, holds = 0;
  event hold_start;

  // grid steps from each point of a period to the next
  integer advance[0:PERIOD_STEPS - 1];

  task plan_points;
    integer index, next;
    bit moves;
    for (index = PERIOD_STEPS - 1; index >= 0; index = index - 1) begin
      next = (index + 1) % PERIOD_STEPS;
      moves = phi1_wave[next] != phi1_wave[index] || phi1e_wave[next] != phi1e_wave[index]
              || phi2_wave[next] != phi2_wave[index];
      if (moves || (index + 1) % INPUT_STEPS == 0 || index == PERIOD_STEPS - 1)
        advance[index] = 1;
      else
        advance[index] = advance[next] + 1;
    end
  endtask

  initial begin : stimulus
    integer step, index;
    read_options;
    if ($rtoi(HOLD_DELAY / STEP + 0.5) * STEP - HOLD_DELAY > 1.0e-15
        || HOLD_DELAY - $rtoi(HOLD_DELAY / STEP + 0.5) * STEP > 1.0e-15)
      $fatal(1, "STEP %g s does not divide the 40 ns from hold start to the held sample", STEP);
    held_file = $fopen(held_path, "w");
    if (held_file == 0) $fatal(1, "held file %s can't be written", held_path);
    $fdisplay(held_file, "start vid vic vod");
    draw_phases(VDD);
    plan_points;
    step = 0;
    while (step < cycles * PERIOD_STEPS) begin
      index = step % PERIOD_STEPS;
      set_inputs(step * GRID);
      if (phi1e > VDD / 2.0 && phi1e_wave[index] <= VDD / 2.0) begin
        sampled_vid = vinp - vinn;
        sampled_vic = (vinp + vinn) / 2.0;
      end
      if (phi2 < VDD / 2.0 && phi2_wave[index] >= VDD / 2.0) begin
        start = step * GRID;
        held_vid = sampled_vid;
        held_vic = sampled_vic;
        -> hold_start;
      end
      if (phi1_wave[index] != phi1) phi1 = phi1_wave[index];
      if (phi1e_wave[index] != phi1e) phi1e = phi1e_wave[index];
      if (phi2_wave[index] != phi2) phi2 = phi2_wave[index];
      #(advance[index] * GRID);
      step = step + advance[index];
    end
    close;
  end

  // a line for each hold
  always @(hold_start) begin
    #(HOLD_DELAY + LATE);
    if (!(voutp == voutp && voutn == voutn && voutp - voutp == 0.0 && voutn - voutn == 0.0))
      $fatal(1, "output is not a number at %.3f ns", $realtime * 1.0e9);
    $fdisplay(held_file, "%.9e %.9e %.9e %.9e", start, held_vid, held_vic, voutp - voutn);
    holds = holds + 1;
  end

  task close;
    $fclose(held_file);
    if (holds != cycles) $fatal(1, "%0d holds written, expected %0d", holds, cycles);
    $display("tamsa_record_tb: %0d holds in %s", holds, held_path);
    $finish;
  endtask

endmodule
