# FinFET junctions

Every FinFET of the project's own cells and benches is simulated with its source and drain
junctions. The kit's model cards run BSIM-CMG with bulkmod = 1 but leave the junction section
empty, and the model's ASEJ, ADEJ, PSEJ and PDEJ default to 0, so a device written without them
has no junction capacitance at all. Junctions are therefore written on every instance.

## Geometry

The source and the drain of each fin are taken as a rectangle of the drawn fin width by half the
contacted gate pitch. Both dimensions follow the front-end-of-line section of "ASAP7: A 7-nm
finFET predictive process design kit", and the kit's "ASAP7 PDK Design Rule Manual" gives the same
values in its FIN and GATE rules (FIN.W.1 and GATE.S.1).

| quantity | value |
|---|---|
| fin width | 7 nm |
| source or drain length | 27 nm (half of the 54 nm contacted gate pitch) |
| junction area a fin | 189 nm² |
| junction perimeter a fin | 68 nm |

A device of nfin fins gets nfin times the area and the perimeter on each side. The values are
held once, in spice/junctions.sp (fin_junction_area and fin_junction_perimeter), and every deck
that `deck_head` in ringinject/spice.py builds includes that file. The symbols
cells/asap7/nfet.sym and pfet.sym write the four parameters on every schematic device, and the
devices that the benches write by hand (ring-node stand-ins, injector stand-ins, buffers and
dummies) take them from `spice.junctions()`. A deck that misses the file stops on an undefined
parameter.

## Capacitance a fin

The model cards set none of the junction capacitance parameters, so the model's defaults apply:
CJS = 5e-4 F/m², CJSWS = 5e-10 F/m, built-in potentials of 1 V, grading coefficients of 0.5
(area) and 0.33 (sidewall), no gate-sidewall part and no temperature coefficient. The sidewall
gives 34.0 aF a side a fin at zero bias and the area 0.09 aF.

| reverse bias (V) | capacitance a side a fin (aF) |
|---|---|
| 0 | 34.1 |
| 0.35 | 30.9 |
| 0.7 | 28.6 |

These figures come from the model, from the drain current of 10-fin NMOS and PMOS devices with
and without junctions under a 1 GHz AC drive (run build/runs/jx_cap, cap.sp). They are the same
at tt and ss and at 25 and 105 C, because the cards set no temperature coefficient.
tests/test_junctions.py checks the zero-bias value within 3 %.

## Devices without junctions

The kit's standard cells are used as their netlist delivers them: HB1xp67_ASAP7_75t_R (code and
enable buffers), BUFx4_ASAP7_75t_R (clock-tree stub) and TIEHIx1_ASAP7_75t_R (top level). Their
devices pass only l and nfin, so they carry no junction capacitance.
