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

The following table gives the figures at each corner from the CI run of commit d291c92,
on the schematic netlists, with the specification's limits. A dash means that
the run did not reach the figure at that corner, and `signoff/pending` gives
the reason for every row still open. That run ended `SIGNOFF OPEN`, with every
failed item on the pending list.

| Figure | tt | ss_hot | ff_cold | Limit | Status | Run |
|---|---|---|---|---|---|---|
| Lock error, largest abs(FB - REF), REF edges 10 to 19 | 13.5 ps | - | - | 50 ps | met at tt (lock_tt row); other corners not reached | loop bench, transistor run started in lock at edge 10 |
| Output phase movement when rings 2 and 3 join | 23.2 ps | - | - | 80 ps | met at tt | loop bench, transistor run |
| Supply power, 625 MHz, three rings | 24.4 mW | - | - | 40 mW | met | loop bench, transistor run, edges 29 to 33 |
| One-ring power as a share of three-ring power | 68.4 % | - | - | 55 % (stretch) | not met | loop bench, transistor run |
| Model against transistors, phase-step response | 10.8 % | - | - | 20 % | met at tt | loop bench, settling run against the fitted model |
| Settling from 0.15 ns, largest error over edges 10 to 19 | 35.8 ps | - | - | 50 ps (own row) | met at tt | loop bench, settling run (behavioural oscillator and divider) |
| Loop bandwidth, one, two, three rings | 1.14, 1.11, 1.11 MHz | 3.63, 4.02, 4.03 MHz | 1.86, 1.70, 1.70 MHz | 1.4 to 2.6 MHz | not met | model bench, REF-sampled model on fitted blocks |
| Phase margin, one, two, three rings | 60.4, 60.2, 60.2 deg | 49.1, 46.5, 46.5 deg | 60.2, 59.9, 59.9 deg | at least 55 deg | not met at ss_hot | model bench |
| Random jitter 10 kHz to 15 MHz, three rings, estimate | 3.39 ps | 3.54 ps | 3.23 ps | 12 ps at ss_hot | met | model bench, ISF and .noise estimate |
| Random jitter, one ring, estimate | 3.89 ps | 3.84 ps | 3.46 ps | 20 ps at ss_hot (stretch) | met at ss_hot | model bench, ISF and .noise estimate |
| Reference spur | -81.3 dBc | -63.3 dBc | -76.1 dBc | -35 dBc | met | spur bench, transistor PFD, pump and filter in lock |
| Slowest-band bottom | 334.6 MHz | 274.4 MHz | - | at most 500 MHz | reached at tt and ss_hot, not signed: the ring bench stopped later on window checks | ring bench |
| Fastest-band top | 1079.4 MHz | 837.3 MHz | - | at least 750 MHz | reached at tt and ss_hot, not signed (as above) | ring bench |
| Smallest adjacent-band overlap | 21.8 % | 2.9 % | - | at least 5 % | not met at ss_hot, not signed (as above) | ring bench |
| Band codes 0 to 4 out of weight order | 0 | | | 0 (own row, tt) | met | band-order bench |
| Phase spacing error, rings 2 and 3 off, no mismatch | 0.58 ps | - | - | 10 ps (own row) | not signed: the ring bench stopped at its trim sweep | ring bench |
| Free-running change, one ring to two and to three, untrimmed | -0.006, -0.022 % | - | - | | | ring bench |
| Logic bench: failed checks, cases; unknown outputs after reset | 0, 17; 0 | | | 0, at least 6; 0 | met | logic bench (Icarus) |
| Lock point: band, control voltage, gain at lock, pump code | band 4, 1.0006 V, 90.8 MHz/V, code 31 | band 1, 0.568 V, 368 MHz/V, code 31 | band 7, 0.9395 V, 123 MHz/V, code 31 | | | loop and model benches, ring points and open runs of the whole deck |

The sub-ring is drawn in Magic (section 3) and passes DRC and LVS, but the
loop's configuration still simulates the schematic sub-ring. The following
table gives the figures of the drawn sub-ring from runs outside CI.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| One sub-ring alone, band 3, about 200 uA of bias, extracted | 288.7 MHz | 221.3 MHz | 382.9 MHz | sub-ring bench (`signoff/subring.toml`; ss_hot read by hand from its waveform over 20 to 50 ns), row limit at least 400 MHz |
| The same on the schematic | 592.6 MHz | 459.7 MHz | 790.0 MHz | sub-ring bench, schematic (`signoff sim --schematic`) |
| Extracted against schematic | 0.49 | 0.48 | 0.48 | |
| Wiring on each ring node, and on each common node of one sub-ring, extracted | 29.8 to 33.6 fF, 35.3 to 50.2 fF | | | sub-ring bench |
| Area | 10,765 um2 | | | `signoff run signoff/subring.toml` |
| Phase spacing, three rings near 625 MHz (band 4, 610.7 to 621.0 MHz), 20 mismatch samples | 13.7 to 33.7 ps | | | spacing bench, schematic, CI run of commit 116ad28, limit 10 ps |

At tt the loop bench locked, joined and finished its transistor run. Its
correction check needs four REF cycles with an error over 3 ps and found
three, so wrong_corrections is left out. The ring bench at tt stopped in its
three-ring trim sweep, whose window moved 0.27 %. ss_hot stops in the ring
bench on the window check of its join points in band 1, and in the loop bench
on its secant, which the steep low end of band 1 leaves 0.54 % from 625 MHz
after four open runs (design notes, entries 26 and 28). At ff_cold the ring
bench had not finished its first run within its 60-minute bound, and the loop
bench stops before its transistor run, projected at 119 CPU-minutes. Jitter
is an estimate from the impulse sensitivity function and .noise, with the REF
buffer and divider taken at their 3 ps allowance. The gain code saturates at
31 at every corner, because the two-point Kvco of the repaired bands is near
135 MHz/V against the nominal 300 MHz/V (design notes, entry 28). The
transistor count is 2,209, of which 584 in each sub-ring.

## 3. Layout and open items

The sub-ring is drawn by `layout/subring.tcl` (`make layout`), one literal
Magic script of under 400 lines: a half stage drawn at fixed coordinates, mirrored
into a stage with the shared footer and bleed resistors, placed eight times in
two rows of four at a 36 um pitch with every other column mirrored, so each
link is one pitch long. The ring links, the sixteen common-node straps on
metal5, the aux spurs, the periphery with its join strip and the ports are all
drawn explicitly. `signoff/subring.toml` runs DRC, LVS, extraction, the
band-3 row and a planted open trim varactor that LVS must catch.

![Sub-ring layout](doc/img/subring_layout.png)

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The largest open items are the speed of the drawn ring, whose nodes carry 30
to 34 fF of wiring each at a 36 um stage pitch, the phase spacing under
mismatch, the ring's gain, which varies so much over the control range that
the gain code saturates and the bandwidth leaves its range at tt and ss_hot,
and the 2.9 % band overlap at ss_hot (design notes, entries 26 to 31). The enable-kick figure, the relock
sweep, the logic's OpenROAD flow and the pump planted fault are not built yet.
The loop run takes its enables from a stimulus through kit standard cells
(`sky130_fd_sc_hd__buf_1`), not yet from the logic through d_cosim.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF,
Icarus Verilog, GNU make, Python 3, the sky130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; the last CI run ended `SIGNOFF OPEN`.

The typical transistor loop run, with its figures (about 70 CPU-minutes):

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

The CI run of commit 116ad28 took 6,120 s on 8 cores, of which 5,860 s for the specification rows of the loop; other work shared the machine during that run. The project's CI run of an earlier commit, alone on the machine, took 4,956 s.

`make test` is the same without the package install. `make bands`, `make spur`
and `make loop CORNER=ff_cold` run one bench at one corner, `make logic` the
logic bench, `make crossings` the cell benches at the corner crossings, and
`make cell-bench CELL=name` one cell's bench.

## 5. Repository

The following table gives the main folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as drawn xschem sheets; the sub-ring places its stage sheet (`subring_stage.sch`) as an eight-wide bus instance |
| `spice/` | hand-written levels: vco, divider, whole IP |
| `benches/` | loop, ring, band-order, spacing, sub-ring, model, spur and logic benches, the crossing sweep, cell benches (`cells/`) |
| `caudal/` | measurements and deck builders used by the benches |
| `model/` | behavioural oscillator (Verilog-A), loop deck and filter design, SystemVerilog loop model for the logic bench |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | datasheet, design review, design notes |
| `rtl/` | control logic (SystemVerilog) |
| `tests/` | unit tests of every measurement, the logic testbenches, planted faults |
| `layout/` | Magic script of the sub-ring and its ring-level cell |
| `tools/` | datasheet plots, layout picture, ring-wire track table, hand-run jitter estimate |
