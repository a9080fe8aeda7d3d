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

Every analog block exists on transistors as a drawn xschem sheet. The sub-ring
is the repaired design: only its NMOS side is starved,
from its own bias diode, its output segments are weighted so every ring count
drives the common nodes alike, and ring 1 carries a 5-bit trim. The control
logic, a fitted behavioural model with a jitter estimate and the spur bench
exist. Several rows of the specification are still open (section 3).

## 1. Block diagram

```
REF 31.25 MHz -> ref_buffer -> pfd -> charge_pump -> loop_filter -> vctrl -> vtoi -> one current a ring
                                ^     (N, 5-bit gain code,                                  |
                                |      presets, cp_en)                   subring x3 (own bias diode, segments,
               program_counter, swallow_counter <- prescaler 4/5 <-         ring 1 trim) -> vc0..vc15
               tap_buffer <- vc0 (dummy tap_buffer on vc1..vc15)     phase_buffer x16 -> PH0..PH15 -> sampler_load x16
                                           bias (beta multiplier) -> vtoi, charge_pump
   control logic (REF, FB, prescaler count) -> band, gain, trim, N, presets, cp_en, resets, stop, en1, en2, segments
```

Leaf cells are xschem schematics in `xschem/`; the levels above them are
hand-written SPICE in `spice/` (`vco.spice`, `divider.spice`, `caudal_pll.spice`),
and the control logic is SystemVerilog in `rtl/`.

## 2. Results

The following table gives the figures at each corner from the CI run of commit
61c3197, on the schematic netlists, with the specification's limits. A dash
means that the run did not reach the figure at that corner, and
`signoff/pending` gives the reason for every row still open. That run ended
`SIGNOFF FAIL` on one item, the reference spur at ff_cold, whose bench ran
past its 30-minute bound on a machine that other work shared. The bound is now
60 minutes, since its seven ring points of the whole deck alone take about 30 minutes there; the spur figure at ff_cold below comes from a run of the spur
bench alone at ff_cold on commit 43447f1 (24.4 CPU-minutes). Every other failed item was on the pending list.

| Figure | tt | ss_hot | ff_cold | Limit | Status | Run |
|---|---|---|---|---|---|---|
| Lock error, largest abs(FB - REF), REF edges 10 to 19 | 9.46 ps | 9.93 ps | - | 50 ps | met at tt and ss_hot; ff_cold not reached | loop bench, transistor run started in lock at edge 10 |
| Output phase movement when rings 2 and 3 join | 21.9 ps | 54.0 ps | - | 80 ps | met at tt and ss_hot | loop bench, transistor run |
| Supply power, 625 MHz, three rings | 24.4 mW | 18.3 mW | - | 40 mW at tt | met | loop bench, transistor run, edges 29 to 33 |
| One-ring power as a share of three-ring power | 68.4 % | 71.9 % | - | 55 % at tt (stretch) | not met | loop bench, transistor run |
| Model against the settling run, phase-step response | 9.2 % | 15.6 % | - | 20 % | met at tt and ss_hot | loop bench, settling run against the fitted model |
| Settling from 0.15 ns, largest error over edges 10 to 19 | 38.6 ps | 10.3 ps | - | 50 ps (own row) | met at tt and ss_hot | loop bench, settling run (behavioural oscillator and divider) |
| Loop bandwidth, one, two, three rings | 1.14, 1.11, 1.11 MHz | 3.63, 4.02, 4.03 MHz | 1.86, 1.70, 1.70 MHz | 1.4 to 2.6 MHz | not met | model bench, REF-sampled model on fitted blocks |
| Phase margin, one, two, three rings | 60.4, 60.2, 60.2 deg | 49.1, 46.5, 46.5 deg | 60.2, 59.9, 59.9 deg | at least 55 deg | not met at ss_hot | model bench |
| Random jitter 10 kHz to 15 MHz, three rings, estimate | | 3.54 ps | | 12 ps at ss_hot | met | model bench, ISF and .noise estimate |
| Random jitter, one ring, estimate | | 3.84 ps | | 20 ps at ss_hot (stretch) | met | model bench, ISF and .noise estimate |
| Reference spur | -81.3 dBc | -63.3 dBc | -76.1 dBc | -35 dBc | met at tt and ss_hot; ff_cold from the run alone | spur bench, transistor PFD, pump and filter in lock |
| Slowest-band bottom | 334.6 MHz | 274.4 MHz | - | at most 500 MHz | met at tt; ss_hot printed but not judged, because the bench stopped later on its join points | ring bench |
| Fastest-band top | 1079.4 MHz | 837.3 MHz | - | at least 750 MHz | met at tt (as above) | ring bench |
| Smallest adjacent-band overlap | 21.8 % | 2.9 % | - | at least 5 % | met at tt, not at ss_hot (as above) | ring bench |
| Gain at 625 MHz, one ring, nearest band | 455.7 MHz/V | - | - | | | ring bench, parabola through three points |
| Band codes 0 to 4 out of weight order | 0 | | | 0 (own row, tt) | met | band-order bench |
| Phase spacing error, rings 2 and 3 off, no mismatch | 0.58 ps | - | - | 10 ps (own row) | met at tt | ring bench |
| Phase spacing error, three rings, 20 mismatch samples | 14.2 to 33.8 ps | | | 10 ps | not met | spacing bench, band 4 at 1.00 V |
| Free-running change, one ring to two and to three, untrimmed | -0.006, -0.022 % | - | - | | | ring bench |
| Logic bench: failed checks, cases; unknown outputs after reset | 0, 17; 0 | | | 0, at least 6; 0 | met | logic bench (Icarus) |
| Lock point: band, control voltage, gain at lock, pump code | band 4, 1.0009 V, 77.2 MHz/V, code 31 | band 1, 0.5614 V, 388 MHz/V, code 31 | band 7, 0.9395 V, 138 MHz/V, code 31 | | | loop bench, open runs of the whole deck |

The loop bench now finds the lock voltage by a bracketed search from a
parabola through three ring points, and at tt and ss_hot it landed within
0.005 % of 625 MHz in three 50 ns open runs. At ss_hot the loop then locked,
joined and finished its transistor run for the first time. At ff_cold the
bench stops before its transistor run, which it projects at 139 CPU-minutes
against its 95-minute bound. At tt the correction check needs four REF
cycles with an error over 3 ps and found three, so wrong_corrections is left
out there; at ss_hot it gave 0. The ring bench finishes at tt, stops on the
window check of its join points at ss_hot, and stops on a window check of its
first run at ff_cold. Jitter is an estimate from the impulse sensitivity
function and .noise, with the REF buffer and divider taken at their 3 ps
allowance, and runs at ss_hot only, where its rows are read. The gain code
saturates at 31 at every corner, because the two-point Kvco of the repaired
bands is 133 to 150 MHz/V against the nominal 300 MHz/V (design notes, entry
28). The transistor count is 2,209, of which 584 in each sub-ring.

## 3. Layout and open items

The sub-ring is drawn by one literal Magic script, `layout/subring.tcl`
(`make layout`). It draws one stage at fixed coordinates, places it eight times
in two rows of four at a 22.8 um pitch with the bottom row turned, so that each
link is one pitch long, and draws every link, common-node strap and ring-level
device explicitly. The drawn sub-ring is the fourth trial core (design notes,
entry 37) and measures 139.7 by 66.6 um (9,298 um2). `signoff/subring.toml`
runs DRC, LVS, extraction, the band-3 row and a planted open trim varactor
that LVS must catch. The sub-ring bench prints the extracted wiring of the
worst ring node and common node, 25.8 and 40.4 fF (sub-ring bench, extracted;
attempt record 7 of the sub-ring's band-3 row).

![Sub-ring layout](doc/img/subring_layout.png)

A lean ring core, starved through L = 0.5 um footers with bled band plates and
the spacing finding's pre-driver, and a literal drawing of it in one Magic
script were built and tried, but they are not in the design (design notes,
entry 34). The lean ring reached 759 MHz at ss_hot against 800 MHz, its gain
at 625 MHz spread 2.8 times over the corners, and it doubled the simulation
cost of the whole deck, so the loop bench could not finish at tt. Its
drawing, DRC and LVS clean at 10,765 um2, needed a 36 um stage pitch and ran at
0.48 of its schematic. Both are kept in the history as parents of commit
61c3197.

A second trial core limits its current through 1:1 footers, holds its off band
switches just below threshold instead of bleeding the plates, and reached
807.5 MHz at ss_hot with a gain at 625 MHz of 474 to 631 MHz/V over the
corners (single sub-ring scratch decks, schematic). It stays static after
release at ff_cold in band 0 at 0.5 V, and its literal drawing (400 lines,
7,666 um2) still carries 19.6 to 21.9 fF of wiring a ring node, so the
extracted ring ran at 0.60 to 0.65 of its schematic. It is not in the design
either (design notes, entries 35 and 36).

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The largest open items are the ring core itself (speed after extraction, gain
spread over the corners, device count and a compact drawing), the phase
spacing under mismatch, the bandwidth at tt and ss_hot, where the gain code
saturates, and the 2.9 % band overlap at ss_hot. The enable-kick figure, the
relock sweep, the logic's OpenROAD flow and the pump planted fault are not
built yet. The loop run takes its enables from a stimulus through kit standard
cells (`sky130_fd_sc_hd__buf_1`), not yet from the logic through d_cosim.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF,
Icarus Verilog, GNU make, Python 3, the sky130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; the last CI run ended `SIGNOFF FAIL` on one time-out (section 2).

The typical transistor loop run, with its figures (about 73 CPU-minutes):

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

The CI run of commit 61c3197 took 6,261 s on 8 cores, of which 5,844 s for the specification rows of the loop and 298 s for its two planted faults; a single-ring study ran beside it for about 45 minutes. It ended `SIGNOFF FAIL` on the spur bench's time-out at ff_cold (section 2). The CI run of commit 116ad28 took 6,120 s.

`make test` is the same without the package install. `make bands`, `make trim`,
`make spur` and `make loop CORNER=ff_cold` run one bench at one corner, `make
logic` the logic bench, `make crossings` the cell benches at the corner
crossings, and `make cell-bench CELL=name CORNER=ss_hot` one cell's bench at tt,
ss_hot or ff_cold. `make tuning` reads one ring in every band at five control
voltages at tt through the ring bench's deck and plots the tuning curves in
`build/plots`; `make plots` adds the loop and model plots from the run folders
`LOOP_RUN` and `MODEL_RUN`.

## 5. Repository

The following table gives the main folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as drawn xschem sheets; the sub-ring places its stage sheet (`subring_stage.sch`) as an eight-wide bus instance |
| `spice/` | hand-written levels: vco, divider, whole IP |
| `benches/` | loop, ring, trim, band-order, spacing, sub-ring, model, spur and logic benches, the crossing sweep, cell benches (`cells/`) |
| `caudal/` | measurements and deck builders used by the benches |
| `model/` | behavioural oscillator (Verilog-A), loop deck and filter design, SystemVerilog loop model for the logic bench |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | datasheet, design review, design notes |
| `rtl/` | control logic (SystemVerilog) |
| `tests/` | unit tests of every measurement, the logic testbenches, planted faults |
| `layout/` | Magic script of the sub-ring and its ring-level cell |
| `tools/` | datasheet plots and their tuning points, layout picture, ring-wire track table, hand-run jitter estimate |
