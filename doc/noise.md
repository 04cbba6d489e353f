# Noise budget

The integrated jitter at 4.0 GHz is an estimate from simulated sensitivities, because ngspice has
no periodic noise analysis and its devices are silent in a transient. The noise bench
(benches/noise.py) measures the ring's impulse sensitivity function (ISF) and its device noise
on the DCO schematic, turns them into the free-running ring's phase noise, and passes that and
the loop's own noise sources through the loop equations. It prints `jitter_ps`, the rms jitter
from 10 kHz to 100 MHz, and its parts by source. The deterministic wander of the fine code's
limit cycle is printed on its own line as `wander_ps` and is never added to the random jitter.

## How the budget is built

### Ring ISF

The bench tunes the ring to 4.0 GHz as the injection bench does and runs one transient of two
copies of the DCO at those codes. Both copies are loaded as in the loop and share the code
buffers and the time steps, so the numerical error is common to both. One copy gets 30 charge
kicks of 0.2 fC (2 ps triangles) on p1, spaced two periods and one thirtieth apart, so they walk
once over a period. Each kick's shift is the change of the kicked ring's mean edge offset against
the unkicked copy, read over all ten edges of a period from 1.25 periods after the kick to 0.2
periods before the next. The shift over the charge is the ISF of p1 in ps/fC. The other four
nodes take the same ISF, moved by the phase by which each node's falling edge follows p1's.

Note that the kicks are a measurement stimulus of the testbench, not part of the design. Kicks
of 0.1 fC gave the same ISF rms within 0.4 %, and kicks three periods apart at a 1.25 ps step
gave the same ISF within 1 % of its rms (development runs at c 18, f 39).

### Device noise

At 30 instants spread over one period of the unkicked copy, a second deck holds the five ring
nodes with sources at their voltages and runs `.noise` with the default solver. Each instant
gets three runs on three sums of the currents into the held nodes:

| run | output | gives |
|---|---|---|
| a | sum of h_n i_n, with h_n the ISF of node n at that instant | each device's white density at the carrier and its flicker density |
| b | sum of i_n | a transfer of fixed sign for every device |
| c | sum of (h_n + λ) i_n | with a and b, the sign of each device's transfer to a |

This follows the impulse sensitivity function method ("A General Theory of Phase Noise in
Electrical Oscillators", sections on cyclostationary noise sources and on the upconversion of
1/f noise). The white part of the ring's timing rate is the mean over the cycle of every
device's weighted white density. The flicker part of each device is the square of the mean of
its signed weighted amplitude, so a device whose transfer changes sign over the cycle
contributes less. The devices' flicker falls exactly as 1/f in these models (the bench checks
the slope between 10 kHz and 1 MHz). The free ring's timing PSD is the rate's PSD over
(2 π f)^2.

The code inputs and the injector gate are held by sources in the `.noise` deck. With the kit
buffers and pulse_gen in it, an operating point took about 2400 iterations of gmin stepping
(2.4 s), and their noise reaches the ring only through gate capacitance. The transient keeps
them.

### Through the loop

The loop equations of the model (`ringinject.model.loop_equations`, with FTL_LATENCY cycles
from a pulse to the fine code, one since the FTL selects its code from the falling-edge capture)
give the transfer of each source to the output (the Results below were not run again since the
latency became one cycle):

| source | level | transfer |
|---|---|---|
| free ring | timing PSD from the ISF and `.noise` | the ring's own timing plus the loop's corrections, with the images of the sampled timing about every multiple of the reference |
| TDC quantisation | LSB/√12 a reading | (1 - b) H, with H the FTL transfer |
| TDC dither | spread of 8 start delays over 7/8 LSB (0.286 LSB) | (1 - b) H |
| fine code steps | slip of one fine code over √12 a cycle | (1 - JTF) / (1 - z^-1) |

The loop reads the ring at each pulse. Injection corrects it there in a step that holds until
the next pulse, and the FTL corrects it in a ramp over the next cycle, so every edge between two
pulses carries the ring's noise since the last one. The ring's row therefore takes the step
through a hold of one reference cycle and the ramp through a linear interpolation, both driven by
the sampled timing. Counting the ring at the pulse instants alone (1 - JTF) gave 0.385 ps of
white ring jitter where a white-FM ring run edge by edge through the loop equations gave
0.58 ps, and the formula gives 0.56 ps. With 1/f noise on the ring's frequency it stays within
8 % of the edge-by-edge run in every decade from 10 kHz to 100 MHz. These runs are seeded Python
runs of the loop equations, and tests/test_noise_bench.py repeats them (the flicker one from
100 kHz to 1 MHz). The three loop sources are taken as white over the reference rate and are
counted at the pulse instants.

b is measured by the bench itself with the injection bench's set-point runs (four pulses about
e* = -3.5 ps), and so is the slip of one fine code. The loop gain g (0.0323) and the TDC LSB in
the loop (3.75 ps) are the model bench's figures at tt, N = 16, from the sign-off run at commit
deff84f on the loop model page.

### Deterministic wander

A transistor loop run at tt, made before the TDC dither was added, showed the fine code cycling
between two codes about every ten reference cycles. That is a 25 MHz wander of ±1.1 ps
(0.84 ps rms) on the output. The bench prints it as `wander_ps` without simulating it, and the
jitter row does not include it.

## Run the bench

    make netlists
    .venv/bin/python benches/noise.py --corner tt --run-dir build/runs/noise7_tt --plot

`--plot` redraws doc/img/noise_by_source.png. `make noise` runs the bench through `signoff sim`
once the sign-off configuration lists it. The jitter rows are at tt only. A run takes 95 to
120 s of CPU: four or five free runs to tune, two for the fine step, six short runs for b, the
two-ring transient (about 65 s) and 90 `.noise` runs (about 5 s).

## Results

From build/runs/noise7_tt (schematic, tt, 0.7 V, 25 °C, ring at c 17, f 94, 4.001 GHz, 119 s of
CPU with other jobs running). Every figure is an estimate from sensitivities.

| figure | value |
|---|---|
| jitter_ps (10 kHz to 100 MHz, rms) | 0.657 ps |
| jitter_ring_white_ps | 0.565 ps |
| jitter_ring_flicker_ps | 0.136 ps |
| jitter_tdc_quantisation_ps | 0.112 ps |
| jitter_tdc_dither_ps | 0.111 ps |
| jitter_fine_steps_ps | 0.263 ps |
| wander_ps (quoted, not random) | 0.84 ps |
| free_ring_pn_1mhz_dbc | -85.5 dBc/Hz |
| free_ring_flicker_corner_mhz | 0.75 MHz |
| isf_rms_ps_per_fc, isf_dc_ps_per_fc | 1.35, -0.33 ps/fC |
| b_setpoint, fine_slip_ps | 0.465, 1.436 ps |

The jitter meets the 4.5 ps row and the 3.5 ps stretch row. Over the spread of g that the model
bench saw at the corners (0.0316 to 0.0453) it moves from 0.656 to 0.672 ps. The ring's part in
lock splits by device group as follows.

| group | rms in lock (ps) |
|---|---|
| ring NMOS | 0.406 |
| ring PMOS | 0.373 |
| header | 0.167 |
| stage loads and coarse bank | 0.073 |
| fine bank, injector and ring loads | 0.012 |

![phase noise by source](img/noise_by_source.png)

Below about 1 MHz the TDC's reading noise sets the output phase noise (about -117 dBc/Hz), and
from 3 to 30 MHz the ring's white noise does, where injection no longer takes it out.

## What the budget leaves out

- The reference and pulse_gen are taken as noiseless, and so are the TDC's delay line and flops,
  the divider, outbuf with its clock-tree stub, the supply and the kit buffers on the code nets.
- The TDC and fine-step sources are counted at the pulse instants, so their ramp between two
  pulses is left out.
- The ISF is measured on p1 alone and used for every node. A development run with the kicks on
  p3 gave an rms 9 % lower (1.23 against 1.35 ps/fC at c 17, f 94), because p2 and p3 carry the
  fine bank's largest gate loads at these codes, so the ring's part is likely on the high side.
- The dither and the fine code's limit cycle are periodic in the chip. They are treated here as
  white noise of the same variance.
- Only tt at N = 16 was run. The other corners and divide ratios were not run.
