`timescale 1s / 1fs

module tamsa #(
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
) (
  input real vinp,
  input real vinn,
  output real voutp,
  output real voutn,
  input real phi1,
  input real phi1e,
  input real phi2
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real THRESHOLD = VDD / 2.0;

  // differential kT/C of both sampling capacitors, referred to the output by 1 + Cp/Cs
  localparam real SIGMA = $sqrt(2.0 * BOLTZMANN * TEMP / (BETA * CS));

  real vs, vcs, noise, vf, shift;
  real origin = 0.0, v0 = 0.0, target = 0.0;
  real vod = 0.0;
  real phi1_last = 0.0, phi1e_last = 0.0, phi2_last = 0.0;
  bit holding = 1'b0;
  integer seed = SEED;

  function real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // differential output at time t along the trajectory that began at origin: in hold, the part
  // W2 of the step decays with TAU2 from hold start, and the rest slews and settles with TAU
  function real trajectory(input real t);
    real elapsed, error, slow, direction, slewing;
    elapsed = t - origin;
    if (!holding) begin
      trajectory = v0 * $exp(-elapsed / TAU_RESET);
    end else begin
      slow = W2 * (target - v0);
      error = target - v0 - slow;
      direction = error < 0.0 ? -1.0 : 1.0;
      slewing = (magnitude(error) - SLEW * TAU) / SLEW;
      if (slewing <= 0.0)
        trajectory = target - error * $exp(-elapsed / TAU);
      else if (elapsed < slewing)
        trajectory = v0 + slow + direction * SLEW * elapsed;
      else
        trajectory = target - direction * SLEW * TAU * $exp(-(elapsed - slewing) / TAU);
      trajectory = trajectory - slow * $exp(-elapsed / TAU2);
    end
  endfunction

  // sampling at the fall of phi1e
  always @(phi1e) begin
    if (phi1e_last > THRESHOLD && phi1e <= THRESHOLD) begin
      vs = vinp - vinn;
      vcs = (vinp + vinn) / 2.0;
      // $dist_normal draws integers, so the draw is in millionths of a sigma
      noise = NOISE ? SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
      // common-mode term: the gain ACM at zero input, changing with the input level vs
      shift = (ACM + ACM_S * vs + ACM_SS * vs * vs) * (vcs - VICM0);
      vf = (vs + noise + VOS / BETA + shift) / (1.0 + 1.0 / (GAIN * BETA));
    end
    phi1e_last = phi1e;
  end

  // hold start at the rise of phi2
  always @(phi2) begin
    if (phi2_last < THRESHOLD && phi2 >= THRESHOLD) begin
      v0 = trajectory($realtime);
      origin = $realtime;
      target = vf;
      holding = 1'b1;
      disable update;
    end
    phi2_last = phi2;
  end

  // output reset at the rise of phi1
  always @(phi1) begin
    if (phi1_last < THRESHOLD && phi1 >= THRESHOLD) begin
      v0 = trajectory($realtime);
      origin = $realtime;
      holding = 1'b0;
      disable update;
    end
    phi1_last = phi1;
  end

  // Updates restart at every hold start and reset, so that an instant a whole number of steps
  // after either (the held sample 40 ns into hold) falls on an update.
  always begin : update
    vod = trajectory($realtime);
    voutp = VOCM + vod / 2.0;
    voutn = VOCM - vod / 2.0;
    #(STEP);
  end

endmodule
