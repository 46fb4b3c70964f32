// The 50 ps grid holds every corner and edge midpoint of the phases, so each phase passes VDD/2
// exactly at a grid point.
localparam real GRID = 50.0e-12;
localparam integer PERIOD_STEPS = 2000;
localparam integer EDGE_STEPS = 6;

real phi1_wave[0:PERIOD_STEPS - 1];
real phi1e_wave[0:PERIOD_STEPS - 1];
real phi2_wave[0:PERIOD_STEPS - 1];

function real pulse(input integer step, input integer delay, input integer width, input real high);
  integer phase;
  phase = step - delay;
  if (phase < 0) return 0.0;
  if (phase < EDGE_STEPS) return high * (phase / (1.0 * EDGE_STEPS));
  if (phase < EDGE_STEPS + width) return high;
  if (phase < 2 * EDGE_STEPS + width)
    return high * (1.0 - (phase - EDGE_STEPS - width) / (1.0 * EDGE_STEPS));
  return 0.0;
endfunction

// one period as ngspice's pulse draws it: phi1 0 to 46 ns, phi1e 0 to 45 ns, phi2 48 to 98 ns
task draw_phases(input real high);
  integer step;
  for (step = 0; step < PERIOD_STEPS; step = step + 1) begin
    phi1_wave[step] = pulse(step, 0, 914, high);
    phi1e_wave[step] = pulse(step, 0, 894, high);
    phi2_wave[step] = pulse(step, 960, 994, high);
  end
endtask
