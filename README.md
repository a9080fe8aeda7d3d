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
is the fourth, starved core: its NMOS side runs through a 1:1 footer of
L = 0.5 um, every off band switch is held just below threshold, its output
segments are weighted so every ring count drives the common nodes alike, and
ring 1 carries a 5-bit trim. The control logic, a fitted behavioural model
with a jitter estimate and the spur bench exist. Several rows of the
specification are still open (section 3).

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

The following table gives the figures at each corner from one signoff run of
`signoff/caudal.toml` on commit a9b755b, on the schematic netlists with the
wire estimates of 8 fF on each ring node and 20 fF on each common node. A dash
means that the run did not reach the figure at that corner, and
`signoff/pending` gives the reason for every row still open.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lock error, largest abs(FB - REF), REF edges 10 to 19 | 25.6 ps | 11.7 ps | - | 50 ps | loop bench, transistor run started at edge 10 |
| Output phase movement when rings 2 and 3 join | 51.1 ps | 10.7 ps | - | 80 ps | loop bench, transistor run |
| Supply power, 625 MHz, three rings | 25.9 mW | 21.5 mW | - | 40 mW at tt | loop bench, transistor run |
| One-ring power as a share of three-ring power | 71.3 % | 73.5 % | - | 55 % at tt (stretch) | loop bench, transistor run |
| Model against the settling run, phase-step response | 3.2 % | 8.0 % | 6.1 % | 20 % | loop bench, settling run against the fitted model |
| Settling from 0.15 ns, largest error over edges 10 to 19 | 7.5 ps | 11.0 ps | 9.4 ps | 50 ps (own row) | loop bench, settling run (behavioural oscillator and divider) |
| Loop bandwidth, one, two, three rings | 1.77, 1.79, 1.79 MHz | 1.66, 1.66, 1.66 MHz | 1.91, 1.91, 1.91 MHz | 1.4 to 2.6 MHz | model bench, REF-sampled model on fitted blocks |
| Phase margin, one, two, three rings | 61.9, 61.9, 61.9 deg | 62.1, 62.1, 62.1 deg | 60.3, 60.3, 60.3 deg | at least 55 deg | model bench |
| Random jitter 10 kHz to 15 MHz, three rings, estimate      - | 4.61 ps      - | 12 ps at ss_hot | model bench, ISF and .noise estimate |
| Random jitter, one ring, estimate      - | 5.53 ps      - | 20 ps at ss_hot (stretch) | model bench, ISF and .noise estimate |
| Reference spur | -65.8 dBc | -67.6 dBc | -66.3 dBc | -35 dBc | spur bench, transistor PFD, pump and filter in lock |
| Slowest-band bottom | 216.5 MHz | 183.5 MHz | 292.0 MHz | at most 500 MHz | ring bench |
| Fastest-band top | 1048.4 MHz | 829.1 MHz | 1352.6 MHz | at least 750 MHz | ring bench |
| Smallest adjacent-band overlap | 87.8 % | 61.7 % | 100.2 % | at least 5 % | ring bench |
| Gain at 625 MHz, one ring, nearest band | 671.9 MHz/V | 561.9 MHz/V | 633.2 MHz/V      - | ring bench, parabola through three points |
| Band codes 0 to 4 out of weight order | 0      -      - | 0 (own row, tt) | band-order bench |
| Phase spacing error, rings 2 and 3 off, no mismatch | 0.35 ps | 0.03 ps | 0.26 ps | 10 ps (own row) | ring bench |
| Phase spacing error, three rings, 20 mismatch samples | 5.0 to 14.2 ps over 19      -      - | 10 ps | spacing bench, band 4 at 1.00 V; sample 8 stopped |
| Free-running change, one ring to two and to three, untrimmed | -0.008, -0.011 % | -0.015, -0.024 % | -0.029, -0.094 %      - | ring bench |
| Logic bench: failed checks, cases; unknown outputs after reset | 0, 17; 0      -      - | 0, at least 6; 0 | logic bench (Icarus) |
| Lock point: band, control voltage, gain at lock, pump code | band 4, 0.9645 V, 645 MHz/V, code 14 | band 2, 0.9083 V, 490 MHz/V, code 18 | band 7, 1.0530 V, 646 MHz/V, code 14      - | loop bench, open runs of the whole deck |

The loop bench found the lock within 0.005 % of 625 MHz in two, three and
three 50 ns open runs at tt, ss_hot and ff_cold. At ff_cold it stops before
its transistor run, whose projected transient iterations (261,442) pass the
bench's bound of 230,000 (design notes, entry 37), after its settling run and
model comparison. The correction check counted 2 and 4 wrong corrections at
tt and ss_hot against 0, and one of the 20 spacing samples stopped on its
window check. Jitter is an estimate from the impulse sensitivity function and
.noise, with the REF buffer and divider taken at their 3 ps allowance. The
transistor count is 1,992, of which 520 in each sub-ring.

## 3. Layout and open items

The sub-ring is drawn by one literal Magic script, `layout/subring.tcl`
(`make layout`, 399 lines). It draws one stage at fixed coordinates, places it
eight times in two rows of four at a 22.8 um pitch with the bottom row turned,
so that each link is one pitch long, and draws every link, common-node strap
and ring-level device explicitly. The sub-ring measures 139.7 by 66.6 um
(9,298 um2). `signoff/subring.toml` runs DRC, LVS, extraction, the band-3 row
and a planted open trim varactor that LVS must catch. The sub-ring bench
prints the extracted wiring of the worst ring node and common node, 25.76 and
40.41 fF, and band 3 at 221.4, 165.8 and 315.2 MHz at tt, ss_hot and ff_cold,
0.59 to 0.63 of the schematic (sub-ring bench, extracted, commit ac62c04).

![Sub-ring layout](doc/img/subring_layout.png)

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints. The
largest open items are the extracted ring (its wiring is about three times the
plan's 8 fF a ring node, so the loop still runs the schematic sub-ring), the
phase spacing under mismatch, the lock correction check and the transistor run
at ff_cold. On the drawn sub-ring, the fastest band fails its 750 MHz row at tt
and ss_hot, and at ss_hot no band reaches 625 MHz, so calibration fails there
at N = 20 and above; the loop bandwidth fails its row at tt; the join of
rings 2 and 3 drops phase-output edges at the segment step at every corner; and
the adjacent-phase spacing fails its 10 ps row without any mismatch. The
results of section 2 hold for the schematic sub-ring only. The enable-kick
figure, the relock sweep, the logic's OpenROAD flow and the pump planted fault
are not built yet. The loop run takes its enables from a stimulus through kit
standard cells (`sky130_fd_sc_hd__buf_1`), not yet from the logic through
d_cosim.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF,
Icarus Verilog, GNU make, Python 3, the sky130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; the runs of this edition end `SIGNOFF OPEN` or
`SIGNOFF FAIL` on the rows that `signoff/pending` lists.

The typical transistor loop run, with its figures (about 47 CPU-minutes):

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

The specification rows of the signoff run of commit a9b755b took 3,626 s on
8 cores, with other simulations sharing the machine for part of it.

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
| `layout/` | literal Magic script of the sub-ring |
| `tools/` | datasheet plots and their tuning points, layout picture, hand-run jitter estimate |
