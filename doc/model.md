# Loop model

The loop model is a behavioural loop in ngspice, fitted to transistor runs of the blocks at the
bench's own corner. A Verilog-A ring (model/oscillator.va) keeps its phase in cycles and runs at
the fitted frequency of the codes, which arrive as voltages from dac_bridges. The injection pulse
pulls the phase through a continuous phase-sensitivity function, so one pulse advances the edge
by the fitted A(e). A behavioural TDC in the same file holds e at each start edge and compares
it with the eight fitted tap boundaries, with the start-delay dither u and trim d (their fitted steps)
applied before the comparison, so the reading carries no bridge jitter. rtl/ctrl
runs in d_cosim (Icarus) inside benches/model_harness.sv, which wraps benches/loop_harness.sv
and adds the divider, window and count path of the divider page. The deck is model/loop.sp,
filled in by ringinject/model.py, and it echoes every fitted number into its log.

## Equations

Per reference cycle k, with e the time by which the ring's natural falling edge on p1 follows
the pulse (positive when the ring is slow):

    e[k] = e[k-1] - A(e[k-1]) + N T(c, f) - Tref
    T(c, f) = t00 + t10 c + t20 c^2 + t01 f + t11 c f + t02 f^2
    A(e) is made by push(e) = s w ln(1 + exp((e - e0) / w)) / (1 + exp((e - ecut) / 4 ps))

push is applied over the model's 4 ps trapezoid pulse at the ring's present e, and s, w and e0
are fitted so that the integrated pulse reproduces the measured A(e) at every scan point. ecut
is half a period less the pulse width, where the pulse would meet the rising edge of p1. It is
not fitted, because the scan does not pair there.

## Fits

| number | how it is fitted |
|---|---|
| T(c, f) | free runs of the DCO through kit buffers (benches/dco.py's deck): 8 bands at fine code 64 and both fine ends of the bands nearest N = 13, 16 and 19, least squares, the fine ends weighted 4, with t02 held at 0 because the fine bank is linear in its code |
| A(e), pulse delay | the injection bench's own runs (benches/injection.py) at the codes for N: 7 pulses aimed at e = -12 to 20 ps |
| set-point e* and b | e* is where the fitted A(e) is 4.5 ps, the set-point trim's target, and b is the slope there |
| TDC taps and LSB | one run of tdc_taps at the band for N, start driven by an edge; the eight tap delays become the boundaries, and LSB is their mean step |
| dither and trim steps | copies of tdc_dither and tdc_trim ahead of tdc_taps in the same run, at (d, u) of (16, 0), (16, 7), (0, 0) and (31, 0), with pulse_gen driving the start as in the TDC |
| code delay | the kit buffer delay of a code net in the same run, printed only |

The divider delays in the harness (release 18 ps, dout 29 ps, window 24 ps) come from the divider
page and are not fitted.

## Figures

| figure | definition |
|---|---|
| ftl_bw_mhz | The loop first locks from a cold start, so KI comes from the sequencer's GAIN state. A run started in lock from those codes then moves the reference by six tones (1.46 to 7.81 MHz, Schroeder phases), each asking for a slip of LSB/16 a cycle, over 1024 cycles. Over that window the TDC's mean reading is fitted against e, and its slope is the TDC's gain as the FTL sees it (printed as `tdc_lsb_in_loop_ps`). The figure is the -3 dB point of the loop equations at g = KI x (ps of e a fine code) / LSB, with b from the injection fit. |
| jtf_peaking_db | largest transfer from the reference to the ring's edge after each pulse, r + (1 - b) e, of the same loop equations from 0.1 to 100 MHz, with b at the trimmed set-point |
| cold_lock_us | worst time from the start of calibration to lock over 8 ring start phases |

The bench also prints what the tones themselves give: `tone_loop_gain` and `ftl_bw_tones_mhz`
(the g of the loop equations that best fits the six FTL gains) and `jtf_peaking_tones_db`. Each
tone asks for a seventh of one fine code, and the e that it leaves at the lower tones is below
LSB/8, the resolution of the dithered reading, so the tones see a quantised loop whose gain
depends on their size. At ff, N = 16 they gave g = 0.022 against 0.038 from the reading's slope,
and at tt, N = 13 0.031 against 0.044 (model, runs build/runs/model_ff16_id and model_tt13_id of
a clone). The ring's own noise, which the model leaves out, also dithers the loop in the chip.
The row is therefore judged on the loop equations at the identified gain, and the tone figures
are kept beside it so that the difference stays in view.

The loop equations used for the check are those of the plan's Loop equations section, with one
cycle from a pulse to the fine code that carries its reading (FTL_LATENCY), as in the RTL: the
FTL selects its next code from the falling-edge capture of the TDC word (the loop control page,
TDC decode and FTL). While the logic registered the reading once more before the FTL, the model
carried two cycles, which widens the loop by about 16 % at the same g, and GAIN_TARGET was 1050.
It is 1260 again with one cycle. tests/test_model.py checks that the measurement gives back H,
the jitter transfer and g from the equations run cycle by cycle, that they give 3.1 MHz at b
0.50, g 0.032 and 5.7 MHz at b 0.40, g 0.040 with one cycle, and 4.1 MHz at b 0.45, g 0.036 with
one cycle against 4.7 MHz with two.

## Results

From the model bench in the sign-off run of a clean clone at commit 85575de (model, GAIN_TARGET
1260, KI carrying N). The column g is the bench's loop_gain, g at the identified TDC gain, and the
tones' own bandwidth is kept beside it.

| corner | N | ftl_bw_mhz | g | LSB in the loop (ps) | bandwidth from the tones (MHz) | jtf_peaking_db | cold_lock_us | b | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 4.06 | 0.0327 | 4.11 | 2.28 | 0.66 | 2.53 | 0.419 | 153 |
| tt | 16 | 4.07 | 0.0366 | 3.60 | 1.04 | 0.58 | 2.59 | 0.461 | 151 |
| tt | 19 | 4.57 | 0.0437 | 2.98 | 13.87 | 0.56 | 3.16 | 0.497 | 156 |
| ss | 13 | 5.61 | 0.0406 | 3.28 | 8.51 | 0.85 | 3.20 | 0.410 | 171 |
| ss | 16 | 4.72 | 0.0403 | 3.42 | 2.13 | 0.66 | 2.50 | 0.454 | 163 |
| ss | 19 | 4.43 | 0.0431 | 3.10 | 11.30 | 0.54 | 3.16 | 0.501 | 179 |
| ff | 13 | 4.00 | 0.0325 | 4.01 | 4.39 | 0.65 | 2.50 | 0.421 | 164 |
| ff | 16 | 3.72 | 0.0344 | 3.85 | 5.64 | 0.54 | 2.59 | 0.463 | 169 |
| ff | 19 | 4.44 | 0.0426 | 3.07 | 29.02 | 0.55 | 3.13 | 0.495 | 172 |

The same bench at tt with the FTL at one cycle, GAIN_TARGET 1260 and the 7-cycle wait after a
band change (model, `signoff sim signoff/ringinject.toml model --corner tt` with the RTL of commit
b6ee79c, runs build/signoff/ringinject.sim.model/spec/model/tt_ndiv_13, _16 and _19). The
set-point trim's settle rule changed after that commit, and the trim does not act in these runs,
which stop at lock or start on the preset path:

| corner | N | ftl_bw_mhz | g | LSB in the loop (ps) | bandwidth from the tones (MHz) | jtf_peaking_db | cold_lock_us | b | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 4.08 | 0.0332 | 3.91 | 3.39 | 0.65 | 3.34 | 0.423 | 154 |
| tt | 16 | 4.03 | 0.0368 | 3.59 | 13.31 | 0.56 | 2.84 | 0.466 | 142 |
| tt | 19 | 4.84 | 0.0457 | 2.85 | 1.80 | 0.58 | 3.40 | 0.497 | 144 |

g lies 7.7 % under 0.036 at N = 13 and 27 % over it at N = 19, because the LSB in the loop falls
from 3.91 to 2.85 ps over N. No single GAIN_TARGET puts all three within 10 % of 0.036, so it is
centred at N = 16. ss and ff were not run with these changes.

In the run of commit 85575de every row holds. With KI carrying N the gain trim holds KI Kfine / f, and g now spreads from 0.033
to 0.044, mostly with the LSB that the loop sees (2.98 to 4.11 ps), which moves with the band and
with the dither's span. At commit deff84f, before KI carried N and with GAIN_TARGET 1155, the
bandwidth ran from 3.01 to 6.54 MHz and missed at ss, N = 13 (doc/failures.md).

## Run the bench

    .venv/bin/python benches/model.py --corner tt --ndiv 16

Under signoff the divide ratio comes from SIGNOFF_NDIV.

## What the model leaves out and what it shows

- Noise. The ring and the reference are noiseless, so nothing dithers the fine code's limit
  cycle but the loop itself.
- The fine code is an integer and each step moves e by about 1.36 ps a cycle (0.4 LSB at tt).
  With a stimulus well below one LSB the FTL's response then depends on the stimulus size. At
  LSB/16 a tone the gains scatter about the loop equations by up to 0.3, which the one-parameter
  fit averages. Tones of LSB/10 and more made the loop lose lock in runs with preset KI.
- The sequencer counts k = 0 as TDC saturation. With the set-point on the 1|2 boundary and the
  dither delaying the start by up to 7/8 LSB, k = 0 is read once e lies about 2 ps below e* at
  the largest dither step, so moderate excursions end LOCKED.
- The pulse's effect beyond the scan range (e above about 20 ps) follows the fitted curve.
