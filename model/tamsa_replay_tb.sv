`timescale 1s / 1fs

// The model on a transistor bench's own stimulus: inputs and phases from a wave file, outputs
// read at the instants of a probe file. meas/model.py writes both from the bench's table, so the
// model sees that bench's timing whatever it is.
module tamsa_replay_tb #(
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

  // A probe reads the output a tenth of a step after its instant, after the model's update at a
  // hold start plus a whole number of steps, whatever the rounding of the instant to 1 fs.
  localparam real LATE = STEP / 10.0;

  real vinp = VICM0, vinn = VICM0, phi1 = 0.0, phi1e = 0.0, phi2 = 0.0;
  real voutp, voutn;

  tamsa #(
    .TAU(TAU), .SLEW(SLEW), .GAIN(GAIN), .BETA(BETA), .CS(CS), .VOS(VOS), .ACM(ACM),
    .ACM_S(ACM_S), .ACM_SS(ACM_SS),
    .VICM0(VICM0), .VOCM(VOCM), .VDD(VDD), .TEMP(TEMP), .TAU_RESET(TAU_RESET), .TAU2(TAU2),
    .W2(W2), .STEP(STEP), .SEED(SEED), .NOISE(NOISE)
  ) dut (.vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .phi1(phi1), .phi1e(phi1e),
         .phi2(phi2));

  string wave_path, probe_path, out_path;

  // wave: lines of time vinp vinn phi1 phi1e phi2, each value held from its time on
  real wave_time[$], wave_p[$], wave_n[$], wave_phi1[$], wave_phi1e[$], wave_phi2[$];
  real probe_time[$];

  task read_wave(input string path);
    integer handle, count, number;
    real t, p, n, a, b, c;
    reg [8 * 1024 - 1:0] line;
    string rest;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "wave %s: no such file", path);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      if ($sscanf(line, "%s", rest) > 0) begin
        count = $sscanf(line, "%f %f %f %f %f %f %s", t, p, n, a, b, c, rest);
        if (count != 6) $fatal(1, "wave %s:%0d: not six numbers: %0s", path, number, line);
        if (wave_time.size() > 0 && t < wave_time[wave_time.size() - 1])
          $fatal(1, "wave %s:%0d: time goes back", path, number);
        wave_time.push_back(t);
        wave_p.push_back(p);
        wave_n.push_back(n);
        wave_phi1.push_back(a);
        wave_phi1e.push_back(b);
        wave_phi2.push_back(c);
      end
    end
    $fclose(handle);
    if (wave_time.size() == 0) $fatal(1, "wave %s: no points", path);
  endtask

  task read_probes(input string path);
    integer handle, count, number;
    real t;
    reg [8 * 1024 - 1:0] line;
    string rest;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "probes %s: no such file", path);
    number = 0;
    while ($fgets(line, handle) > 0) begin
      number = number + 1;
      if ($sscanf(line, "%s", rest) > 0) begin
        count = $sscanf(line, "%f %s", t, rest);
        if (count != 1) $fatal(1, "probes %s:%0d: not one number: %0s", path, number, line);
        if (probe_time.size() > 0 && t < probe_time[probe_time.size() - 1])
          $fatal(1, "probes %s:%0d: time goes back", path, number);
        probe_time.push_back(t);
      end
    end
    $fclose(handle);
    if (probe_time.size() == 0) $fatal(1, "probes %s: no instants", path);
  endtask

  integer out_file, written = 0;
  bit wave_done = 0, probes_done = 0;

  initial begin : options
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "+wave=FILE is missing");
    if (!$value$plusargs("probes=%s", probe_path)) $fatal(1, "+probes=FILE is missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out=FILE is missing");
    read_wave(wave_path);
    read_probes(probe_path);
    if (probe_time[probe_time.size() - 1] > wave_time[wave_time.size() - 1])
      $fatal(1, "a probe lies after the wave's last point");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "output %s can't be written", out_path);
    $fdisplay(out_file, "time vod");
    fork
      play;
      probe;
    join
    $fclose(out_file);
    $display("tamsa_replay_tb: %0d points, %0d probes in %s", wave_time.size(), written, out_path);
    $finish;
  end

  // inputs first, then the phases, so that the model samples the input of the same instant
  task play;
    integer index;
    for (index = 0; index < wave_time.size(); index = index + 1) begin
      if (wave_time[index] > $realtime) #(wave_time[index] - $realtime);
      vinp = wave_p[index];
      vinn = wave_n[index];
      if (wave_phi1[index] != phi1) phi1 = wave_phi1[index];
      if (wave_phi1e[index] != phi1e) phi1e = wave_phi1e[index];
      if (wave_phi2[index] != phi2) phi2 = wave_phi2[index];
    end
  endtask

  task probe;
    integer index;
    for (index = 0; index < probe_time.size(); index = index + 1) begin
      if (probe_time[index] + LATE > $realtime) #(probe_time[index] + LATE - $realtime);
      if (!(voutp == voutp && voutn == voutn && voutp - voutp == 0.0 && voutn - voutn == 0.0))
        $fatal(1, "output is not a number at %.3f ns", $realtime * 1.0e9);
      $fdisplay(out_file, "%.15e %.12e", probe_time[index], voutp - voutn);
      written = written + 1;
    end
  endtask

endmodule
