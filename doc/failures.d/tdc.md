# TDC failures

## Inverter chain too slow for a 4 ps LSB
A first look at a tap chain of inverters gave 3.0 to 4.7 ps per inverter at tt with only the next gate as load (1 to 4 fins). Almost the whole LSB would then be intrinsic delay, which follows the transistors and not the coarse bank, so the LSB could not track the ring stage delay. The taps were changed to eight parallel drivers on the same input whose loads grow by one unit of ring-node load per tap.

## Kit buffers stalled the transient
With two kit buffers (BUFx4 and BUFx2 from the extracted kit netlist) switching in the bench, the time step fell to about 1e-17 s and 1 ns of simulation did not finish in 5 minutes. Either buffer alone ran normally. The start and window sources now drive inverters of the bench's own, and the kit buffers are kept only on the static codes.

## Pass-gate latch loaded the taps
The first capture element was a transmission-gate latch opened by a short pulse. The stored state pulled on the lightly loaded taps while the gate was open, so a tap's delay depended on the previous code and the code boundaries came out about twice the tap spacing apart. Gate inputs were needed.

## Keeper fight made the threshold depend on the old state
A clocked-inverter latch with a weak keeper removed the loading, but its write threshold moved with the stored value because the clocked inverter had to overpower the keeper. With the slow edges of the heavily loaded taps this gave a hysteresis of several picoseconds and boundaries 8 ps apart on a rising sweep. The TSPC flop avoids most of this, because its input stage decides without a fight and its keeper acts only after the decision.

## Predicted ring edges drifted
The bench first placed the start edges from the period of an idle ring. The window loads p5 through the replica, which changed the period by about 0.03 %, so e moved 0.7 ps a cycle instead of 0.5 ps. Every sweep now runs the ring with the same window pattern first and places each reference edge against the measured natural edge of its own cycle.

## Late rising taps corrupted the TSPC flops
With taps that rise on arrival, a tap arriving within about 10 ps after the clock edge pulled x low while y was still discharging. The flop then kept its old value through the keeper, so tap 0 read one at every e below the range. The taps now fall on arrival, and a falling input cannot reach x while clk is high.

## Slow falling clock let a late tap through
A tap that fell during the clock-high phase discharged y on the slow falling clock edge, because the clocked input PMOS turned on before the evaluation foot turned off, and the output flipped about 120 ps after the stop edge. The clocked input PMOS is now a 2-fin sram device, which turns on only below the foot's threshold.

## Flop decision depends on the old word near a boundary
A fine sweep started at e = 5.5 ps read code 4 where the rising coarse sweep of the same run setup read code 3, about 1 ps past the boundary. Near a boundary y is only partly discharged and the keeper settles the output towards its old value. This is not fixed yet and shows up as monotonic = 0 when both sweeps are combined.
