# Caudal

Caudal is a 16-phase clock PLL IP for the receive side of a four-lane serial
PHY, on SKY130 at 1.8 V. It multiplies a 31.25 MHz reference by N = 16 to 24
and sends sixteen equally spaced phases from 500 to 750 MHz to four eighth-rate
lanes, so each lane runs at 4 to 6 Gb/s. The oscillator uses the parallel-ring
technique: three identical eight-stage current-starved sub-rings drive shared
common phase nodes through segmented enable buffers, so one, two or three rings
can run and power can be traded for jitter while the loop stays locked
(*A multi-phase PLL with one to three parallel sub-VCOs for a reconfigurable
eighth-rate 25 Gb/s CDR*, sections II.A and II.B).

This is a first cut. Every analog block exists on transistors. With the
oscillator and divider fitted to the transistor ring around the transistor PFD,
pump and filter, the loop settles into lock at 625 MHz at tt and ff_cold. The
ten REF cycles of the whole transistor deck do not hold lock yet, because the
oscillator starts 0.5 % off frequency, and most rows of the specification are
still open (section 3).

## 1. Block diagram

```
REF 31.25 MHz -> ref_buffer -> pfd -> charge_pump -> loop_filter -> vctrl -> vtoi -> nbias, pbias
                                ^     (N, gain code,                                       |
                                |      presets, cp_en)                        subring x3 -> vc0..vc15
               program_counter, swallow_counter <- prescaler 4/5 <- tap_buffer <- vc0         |
               (dummy tap_buffer on vc1..vc15)                 phase_buffer x16 -> PH0..PH15 -> sampler_load x16
                                           bias (beta multiplier) -> vtoi, charge_pump
```

Leaf cells are xschem schematics in `xschem/`; the levels above them are
hand-written SPICE in `spice/` (`vco.spice`, `divider.spice`, `caudal_pll.spice`).

## 2. Results

The following table gives the figures of the first cut. Every figure comes from
the schematic netlists (no layout exists yet), from the bench and corner named,
in runs of `signoff sim` on the committed design. Limits are the specification's.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error, ten REF cycles on transistors started in lock | not finished in this session (the behavioural loop at the same 0.5 % offset peaks near 310 ps) (not met) | 50 ps | loop bench, lock run, tt |
| Oscillator cycles per FB period minus N | 0 (earlier lock-run version) | 0 | loop bench, lock run, tt |
| Cycles with the pump pulse against the phase error | not judged yet | 0 | loop bench, lock run, tt |
| Settling from 0.2 ns, largest error in the ten REF cycles before 0.8 us | 21.1 ps tt, 18.8 ps ff_cold | 50 ps | loop bench, settling run (behavioural oscillator and divider fitted at the corner, transistor PFD, pump and filter) |
| Lock point at 625 MHz, one ring | band 1, 0.874 V, 190 MHz/V, gain code 13 | | loop bench, ring points, tt |
| Lock point at 625 MHz, one ring | band 5, 0.819 V, 207 MHz/V, gain code 12 | | loop bench, ring points, ff_cold |
| Lock point at ss_hot | no band reaches 625 MHz (fastest band 474 to 564 MHz) | | loop bench, ring points, ss_hot |
| Supply power, one ring / three rings, 625 MHz | 11.5 / 14.2 mW (at vctrl 0.874 V, before the control-voltage correction) | 40 mW (three rings) | loop bench, lock run (one ring) and open-loop run (three rings), tt |
| One-ring power as a share of three-ring power | 81 % | 55 % (stretch) | loop bench, tt |
| Slowest-band bottom (fmin) | 353 MHz tt, 266 MHz ss_hot, 498.9 MHz ff_cold | at most 500 MHz | ring bench |
| Fastest-band top (fmax) | 743 MHz tt, 559 MHz ss_hot, 963.9 MHz ff_cold | at least 750 MHz | ring bench |
| Smallest adjacent-band overlap | 13.1 % tt, 1.3 % ss_hot, 16.6 % ff_cold | at least 5 % | ring bench |
| Free-running change, one ring to two / three | -2.1 / -3.0 % tt, -3.2 / -4.8 % ss_hot, +0.34 / +0.13 % ff_cold | 0.2 % (join budget) | ring bench, fixed vctrl |
| Adjacent-phase spacing error, one / three rings, no mismatch | 33.6 / 8.2 ps tt, 37.7 / 14.0 ps ss_hot, 29.8 / 4.8 ps ff_cold | 10 ps (own row, one ring) | ring bench |
| Transistors | 2,492 (687 a sub-ring) | 2,400 (650) | netlist count |
| CPU time | loop bench 56.7 CPU-minutes at tt in the version before the second open-loop run (which adds about 8); ss_hot stops after its ring points; ff_cold was not completed. Ring bench 41.9 (tt), 28.7 (ss_hot), 74.5 (ff_cold). | 30 min a corner (plan) | loop and ring benches |

The tuning curves (ring bench, tt, one ring) and the settling run at tt are
plotted in `doc/img/tuning_tt.png` and `doc/img/settling_tt.png`; both are drawn
by `tools/plots.py` (needs matplotlib) from the run folders of those benches.

The join of rings 2 and 3 in lock has not been simulated on transistors: the
whole 3.35 us transistor run would take about four CPU-hours a corner (design
notes, entry 7). Random jitter, relock, bandwidth, phase margin, spur and
spacing over mismatch have no bench yet.

## 3. Open items

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The logic (start-up sequencer, band search, ring-enable sequencer, lock
detection, registers, standby), the fitted behavioural model with its jitter
budget, the sub-ring layout, the spacing and spur benches and the planted
faults are not built yet. Until the sequencer exists, the loop runs drive the
ring enables, segments, resets and stop through kit standard cells
(`sky130_fd_sc_hd__buf_1`) from a piecewise-linear stimulus.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, OpenVAF, GNU make, Python 3, the sky130A
kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run
whose last line reads `SIGNOFF PASS` is signed off; today the verdict is
`SIGNOFF OPEN`, because rows stand on the pending list.

The typical transistor loop run, with its figures:

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

`make test` is the same without the package install. `make bands` runs the
ring bench at typical, `make cell-bench CELL=name` one cell's bench, and
`CAUDAL_LOOP=join make loop` the plan's whole 3.35 us transistor run with the
join of rings 2 and 3 (several CPU-hours, so the loop bench's `minutes` in
`signoff/caudal.toml` must first be raised; not part of CI and not run yet).

## 5. Repository

The following table gives the main folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: device lists (`.net`) and the xschem sheets placed from them by `tools/schematic.py` |
| `spice/` | hand-written levels: vco, divider, whole IP |
| `benches/` | ring bench (`bands.py`), loop bench (`loop.py`), cell benches (`cells/`) |
| `caudal/` | measurements and deck builders used by the benches |
| `model/` | behavioural oscillator (Verilog-A) and loop deck |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | datasheet, design review, design notes |
| `tests/` | unit tests of every measurement |
| `tools/` | schematic placement and the sub-ring generator |
