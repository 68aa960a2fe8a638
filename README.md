# Umbraedge

Umbraedge is an analog motion channel for IHP SG13G2, built from sg13_lv devices
only. Three logarithmic photoreceptors (A, B, C) watch a web or a conveyor belt,
and the channel reports the direction of every edge that passes them, bright or
dark. It is meant for belt-slip and web-direction checks, where a small image
sensor and a processor cost too much power. A host can power the channel down
and wake it with a counted sequence, so the channel can be duty-cycled.

The channel uses the correlation technique of the foveated tracking retina
(Etienne-Cummings et al., "A Foveated Silicon Retina for Two-Dimensional
Tracking", Section III-B). Two edge stages mark the locations AB and BC. When an
edge leaves AB, the OFF-set detector there fires a short pulse. When the same
edge arrives at BC, the ON-set detector there starts a longer memory. A ratioed
correlation cell pulls its motion node low only while both are active, so only
the cell for the true direction conducts. A mirrored cell serves the other
direction.

```
 PHA --[ue_pr A]--+-----------------------+
                  |                       |
 PHB --[ue_pr B]--+--[ue_edge ab]-- E_AB, EB_AB --[ue_ondet]-- X_AB
                  |                       |     '-[ue_offdet]- Y_AB
 PHC --[ue_pr C]--+--[ue_edge bc]-- E_BC, EB_BC --[ue_ondet]-- X_BC
                  |   (reset bus EQ)            '-[ue_offdet]- Y_BC
                  |
   right: Y_AB and X_BC --[ue_corr]-- M_R --> MR   (stack current out of SR)
   left:  Y_BC and X_AB --[ue_corr]-- M_L --> ML   (stack current out of SL)

 IREF, PD --[ue_bias]-- bias lines        CLK, PD --[ue_seq]-- RST_PR, EN_DET, VALID
                                          MR, ML  --[ue_seq]-- MOT_R, MOT_L
```

The detectors and the correlation cells form `ue_core`, the part that will be
drawn. `ue_channel` is the analog top, and `ue_seq` is the wake-up sequencer in
SystemVerilog, which runs with the transistors through ngspice's `d_cosim`.

## Results

RESULTS_TABLE

## Setting up

The machine needs ngspice 45 with its Icarus co-simulation libraries, Icarus
Verilog, Tcl 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command, which this project needs and does not
contain. `.ci/run` installs the Debian packages that are missing and checks for
the rest.

Run the channel's main bench at typical (four 40 % edges, 100 us transit, 1 nA):

    make func_typ CORNER=typical

Run the tests of the measurements and the sequencer (the last line reads
`N passed, N failed`):

    make test

`make edge_block CORNER=slow` and the like run one block bench at one corner.
`signoff run signoff/umbraedge.toml` runs every bench at every corner and judges
each figure against the specification. Only `SIGNOFF PASS` on its last line is
signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its
reason, in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cells/wires/` holds the estimated wire loads, kept apart so that they can be dropped once a block is drawn |
| `rtl/` | `ue_seq` and its wrapper for `d_cosim` |
| `benches/` | channel benches; `benches/blocks/` the block benches; `benches/lib/` the photodiode model, scenes, host pins and the sequencer's harness |
| `meas/` | Tcl post scripts that turn a bench's waveforms into figures |
| `tests/` | tcltest suites; `tests/cases/` their inputs |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, block bench figures, design failures |
