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

The following table gives the figures at each corner from the CI run of this
code, on the schematic netlists (no layout exists yet), with the
specification's limits. A dash means that the run did not reach the figure at
that corner: at ss_hot every bench that needs a lock point stops in band
search, because the first-cut ring's fastest band tops at 594 MHz, and at
ff_cold the loop bench stops before its transistor run, which it projects at
124 CPU-minutes against its 95-minute bound. The reasons stand in
`signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Status | Run |
|---|---|---|---|---|---|---|
| Lock error, largest abs(FB - REF), REF edges 10 to 19 | 41.3 ps | - | - | 50 ps | met at tt (lock_tt); open at ss_hot and ff_cold (lock_all) | loop bench, transistor run started in lock at edge 10 |
| Output phase movement when rings 2 and 3 join | 1.75 ns | - | - | 80 ps | not met | loop bench, transistor run |
| Supply power, 625 MHz, three rings | 13.76 mW | - | - | 40 mW | met | loop bench, transistor run, edges 29 to 33 |
| One-ring power as a share of three-ring power | 82.3 % | - | - | 55 % (stretch) | not met | loop bench, transistor run |
| Model against transistors, phase-step response | 8.6 % | - | - | 20 % | met at tt | loop bench, settling run against the fitted model |
| Settling from 0.15 ns, largest error over edges 10 to 19 | 27.2 ps | - | - | 50 ps (own row) | met at tt | loop bench, settling run (behavioural oscillator and divider) |
| Oscillator cycles per FB period minus N, ten periods | 0 | - | - | 0 (own row) | met at tt | loop bench, transistor run |
| Cycles whose filter charge opposes the phase error | 0 | - | - | 0 (own row) | met at tt | loop bench, transistor run |
| Loop bandwidth, one, two, three rings | 2.44, 2.23, 2.29 MHz | - | 1.55, 1.86, 2.06 MHz | 1.4 to 2.6 MHz | met at tt and ff_cold | model bench, REF-sampled model on fitted blocks |
| Phase margin, one, two, three rings | 59.8, 60.7, 60.4 deg | - | 59.4, 60.2, 60.4 deg | at least 55 deg | met at tt and ff_cold | model bench |
| Random jitter 10 kHz to 15 MHz, three rings, estimate | 4.64 ps | - | 4.21 ps | 12 ps at ss_hot | not reached at ss_hot | model bench, ISF and .noise estimate |
| Random jitter, one ring, estimate | 7.36 ps | - | 5.81 ps | 20 ps at ss_hot (stretch) | not reached at ss_hot | model bench, ISF and .noise estimate |
| Reference spur | -71.7 dBc | - | -76.6 dBc | -35 dBc | met at tt and ff_cold | spur bench, transistor PFD, pump and filter in lock |
| Slowest-band bottom | 380.9 MHz | 290.4 MHz | 539.4 MHz | at most 500 MHz | not met at ff_cold | ring bench |
| Fastest-band top | 772.3 MHz | 593.8 MHz | 997.3 MHz | at least 750 MHz | not met at ss_hot | ring bench |
| Smallest adjacent-band overlap | 10.6 % | -3.9 % | 13.8 % | at least 5 % | not met at ss_hot | ring bench |
| Band codes 0 to 4 out of weight order | 0 | | | 0 (own row, tt) | met | band-order bench |
| Phase spacing error, rings 2 and 3 off, no mismatch | 33.6 ps | 32.2 ps | 29.3 ps | 10 ps (own row) | not met | ring bench |
| Free-running change at fixed vctrl, one ring to two and to three | -0.47, +0.28 % | -2.02, -2.63 % | +1.80, +3.36 % | | | ring bench |
| Logic bench: failed checks, cases; unknown outputs after reset | 0, 17; 0 | | | 0, at least 6; 0 | met | logic bench (Icarus) |
| Lock point: band, control voltage, gain, pump code | band 1, 0.7480 V, 238 MHz/V, code 10 | - | band 6, 0.9413 V, 123 MHz/V, code 15 | | | loop bench, open runs of the whole deck |
| CPU minutes: loop, ring, model, spur, band-order bench | 76.9, 33.6, 43.9, 8.3, 11.0 | 2.6, 22.1, 2.1, 2.6 | 47.7 (stopped), 51.3, 65.4, 15.1 | | | each bench |

The lock error is largest at edge 19 and still growing there, because the
first-cut ring keeps speeding up for hundreds of nanoseconds after it starts
(design notes, entries 13 and 14). The model bench sets the pump code from the
two-point Kvco as the logic does (code 14 at tt), while the loop bench still
sets it from Kvco at lock (code 10), so its bandwidth figures describe the
calibrated loop rather than the loop run. Jitter is an estimate from the
impulse sensitivity function and .noise, with the REF buffer and divider
taken at their 3 ps allowance (design notes, entry 20). The transistor count
is 2,492 (687 a sub-ring), over the plan's budget. The tuning curves, the
settling run, the transistor run's lock and join and the phase noise by source
at tt are plotted in `doc/img/` by `tools/plots.py` (needs matplotlib) from the
run folders of those benches.

## 3. Open items

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The largest open item is the repair of the sub-ring (per-ring bias, weighted
output segments with their varactors and a trim bank, hold devices on every
node, and enough speed for 750 MHz at ss_hot): until it is built, the loop
stops in band search at ss_hot, a join moves the output phase by nanoseconds
and the off-ring spacing misses its row. The sub-ring layout, the spacing
bench, the relock sweep, the logic's OpenROAD flow and the pump planted fault
are not built yet. The loop run takes its enables from a stimulus through kit
standard cells (`sky130_fd_sc_hd__buf_1`), not yet from the logic through
d_cosim.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, OpenVAF, Icarus Verilog, GNU make,
Python 3, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off;
today the verdict is `SIGNOFF OPEN`, because rows stand on the pending list.

The typical transistor loop run, with its figures (about 80 CPU-minutes):

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

The last CI run took 87 minutes on 8 cores.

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
| `benches/` | loop, ring, band-order, model, spur and logic benches, the crossing sweep, cell benches (`cells/`) |
| `caudal/` | measurements and deck builders used by the benches |
| `model/` | behavioural oscillator (Verilog-A), loop deck and filter design, SystemVerilog loop model for the logic bench |
| `signoff/` | sign-off configuration, the specification's limits, pending list |
| `doc/` | datasheet, design review, design notes |
| `rtl/` | control logic (SystemVerilog) |
| `tests/` | unit tests of every measurement, the logic testbenches, planted faults |
| `tools/` | datasheet plots, hand-run jitter estimate |
