#!/usr/bin/env python3
"""Output buffer bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ("dco_header", "dco_stage", "dco_fine", "inj_nmos", "outbuf")
KIT_CELLS = ("BUFx4_ASAP7_75t_R", "HB1xp67_ASAP7_75t_R")
CODE_BUFFER = "HB1xp67_ASAP7_75t_R"

# DCO codes (coarse, fine) for 4.0 GHz at each corner's own temperature
CODES = {"tt": (17, 89), "ss": (5, 35), "ff": (39, 77)}

STOP = 4.0e-9
SETTLE = 1.0e-9


def far_end(time, wave, vdd):
    keep = time >= SETTLE
    time, wave = time[keep], wave[keep]
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    if rises.size < 4:
        raise spice.SimulationError(f"only {rises.size} rising edges after {SETTLE * 1e9:g} ns")
    rise = measure.transition_times(time, wave, 0.2 * vdd, 0.8 * vdd, "rise")
    fall = measure.transition_times(time, wave, 0.2 * vdd, 0.8 * vdd, "fall")
    if rise.size < 3 or fall.size < 3:
        raise spice.SimulationError("too few full swings at the far end")
    return {
        "frequency": measure.frequency(rises),
        "duty": 100 * measure.duty_cycle(time, wave, vdd / 2),
        "rise": rise.max(),
        "fall": fall.max(),
        "window": (rises[0], rises[-1]),
    }


def kit_include(ctx):
    return spice.kit_include(ctx, KIT_CELLS)


def code_sources(coarse, fine):
    levels = [("en", 1)]
    levels += [(f"c{bit}", (coarse >> bit) & 1) for bit in range(5, -1, -1)]
    levels += [(f"f{bit}", (fine >> bit) & 1) for bit in range(6, -1, -1)]
    lines = []
    for name, level in levels:
        value = "{vdd}" if level else "0"
        lines.append(f"V{name} {name}_set 0 {value}")
        lines.append(f"Xcode_{name} 0 logic_vdd {name}_set {name} {CODE_BUFFER}")
    return "\n".join(lines)


def build_deck(ctx, coarse, fine):
    deck = spice.deck_head(ctx, "* outbuf bench", ("dco.sp", "stub.sp"))
    deck += kit_include(ctx)
    deck += spice.junctions(f"""
* separate supplies for ring, buffer, tree and the rest
Vring ring_vdd 0 {{vdd}}
Vbuf buf_vdd 0 {{vdd}}
Vtree tree_vdd 0 {{vdd}}
Vlogic logic_vdd 0 {{vdd}}

* codes through kit buffers
{code_sources(coarse, fine)}

* ring with stand-ins for the other node loads
Xdco ring_vdd 0 en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5 dco
Xinj ring_vdd 0 0 p1 inj_nmos
Nwin_n win_clk p2 0 0 nmos_lvt l=20n nfin=2
Nwin_p win_clk p2 logic_vdd logic_vdd pmos_lvt l=20n nfin=2
Ndiv_n div_clk p4 0 0 nmos_lvt l=20n nfin=4
Ndiv_p div_clk p4 logic_vdd logic_vdd pmos_lvt l=20n nfin=4
Ntdc_n tdc_stop p5 0 0 nmos_lvt l=20n nfin=4
Ntdc_p tdc_stop p5 logic_vdd logic_vdd pmos_lvt l=20n nfin=4
Cwin win_clk 0 {{1f*cap_scale}}
Cdiv div_clk 0 {{1f*cap_scale}}
Ctdc tdc_stop 0 {{1f*cap_scale}}

* p3 into the buffer and stub
Xbuf buf_vdd 0 p3 out outbuf
Cw_out out 0 {{cwire*cap_scale}}
Xstub tree_vdd 0 out stub

* start the ring from a consistent state
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0 v(p4)={{vdd}} v(xdco.vring)={{vdd}}
+ v(xbuf.stage1)={{vdd}} v(xbuf.stage2)=0 v(out)={{vdd}}

.control
tran 0.5p {STOP * 1e9:g}n 0 0.5p uic
write outbuf.raw v(p3) v(out) v(xstub.far) i(vbuf) i(vring)
.endc
.end
""")
    return deck


def main():
    ctx = spice.context(sys.argv[1:], CELLS, KIT_CELLS, name="outbuf")
    spice.log(f"corner {ctx.label}, run folder {ctx.run_dir}")

    # run the deck
    coarse, fine = CODES[ctx.corner]
    spice.log(f"simulating dco (coarse {coarse}, fine {fine}), buffer and stub")
    spice.run(ctx, build_deck(ctx, coarse, fine), "outbuf")
    data = spice.read_raw(ctx.run_dir / "outbuf.raw")
    time = data["time"].real
    if time[-1] < 0.99 * STOP:
        raise spice.SimulationError(f"run stopped at {time[-1] * 1e9:.3f} ns")

    # measure at the far end
    spice.log("measuring far-end edges, duty cycle and supply power")
    far = far_end(time, data["v(xstub.far)"], ctx.vdd)
    if abs(far["frequency"] / 4.0e9 - 1) > 0.02:
        spice.log("the ring is more than 2 % away from 4.0 GHz, so CODES needs updating for this DCO")
    buffer_power = measure.mean_power(time, data["i(vbuf)"], ctx.vdd, *far["window"])
    ring_power = measure.mean_power(time, data["i(vring)"], ctx.vdd, *far["window"])

    # report
    spice.figure("freq_ghz", 1e-9 * far["frequency"])
    spice.figure("edge_ps", 1e12 * max(far["rise"], far["fall"]))
    spice.figure("rise_ps", 1e12 * far["rise"])
    spice.figure("fall_ps", 1e12 * far["fall"])
    spice.figure("duty_pct", far["duty"])
    spice.figure("duty_error_pct", abs(far["duty"] - 50))
    spice.figure("power_mw", 1e3 * buffer_power)
    spice.figure("power_with_ring_mw", 1e3 * (buffer_power + ring_power))
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
