# Loop model

The loop model is not built yet. It will be a behavioural loop in ngspice: a Verilog-A oscillator
pulled by the injection pulse through a phase-sensitivity function, with the logic in XSPICE. Its
bandwidth, peaking and cold-start rows are on `signoff/pending` until then. The rules below
were found by reading the plan and by the transistor runs so far, and the model must keep them.

- Take every parameter from block simulations at the same corner. The injection strength b and
  the advance A(e) come from the injection bench, not from the loop response that the model is
  compared against.
- In lock the TDC acts as a comparator: the reading dithers between two codes (seen in the loop
  run at tt, where it alternates between codes 1 and 2). Measure the FTL bandwidth with a
  stimulus well below one LSB, so that the comparator's gain, and not the linear TDC gain, sets
  the figure.
- Compare the model with the transistors on a phase step and on a frequency step of several
  fine codes, and report the larger of the two errors as `model_error_pct`.
- The FTL's gain acts as g/b below full injection. With b near 0.6 (injection bench), KI must be
  set for the measured b.
