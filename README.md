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

The following table gives the figures at each corner from the CI run of commit 4500a6d,
on the schematic netlists (no layout exists yet), with the
specification's limits. A dash means that the run did not reach the figure at
that corner, and `signoff/pending` gives the reason for every row still open.

| Figure | tt | ss_hot | ff_cold | Limit | Status | Run |
|---|---|---|---|---|---|---|
| Lock error, largest abs(FB - REF), REF edges 10 to 19 | 13.5 ps | - | - | 50 ps | reached at tt, not signed: the bench stopped on its correction check before reporting (section 3) | loop bench, transistor run started in lock at edge 10 |
| Output phase movement when rings 2 and 3 join | 23.2 ps | - | - | 80 ps | reached at tt, not signed (as above) | loop bench, transistor run |
| Supply power, 625 MHz, three rings | 24.4 mW | - | - | 40 mW | reached at tt, not signed (as above) | loop bench, transistor run, edges 29 to 33 |
| One-ring power as a share of three-ring power | 68.4 % | - | - | 55 % (stretch) | not met | loop bench, transistor run |
| Model against transistors, phase-step response | 10.8 % | - | - | 20 % | reached at tt, not signed (as above) | loop bench, settling run against the fitted model |
| Settling from 0.15 ns, largest error over edges 10 to 19 | 35.8 ps | - | - | 50 ps (own row) | reached at tt, not signed (as above) | loop bench, settling run (behavioural oscillator and divider) |
| Loop bandwidth, one, two, three rings | 1.14, 1.11, 1.11 MHz | 3.63, 4.02, 4.03 MHz | 1.86, 1.70, 1.70 MHz | 1.4 to 2.6 MHz | not met | model bench, REF-sampled model on fitted blocks |
| Phase margin, one, two, three rings | 60.4, 60.2, 60.2 deg | 49.1, 46.5, 46.5 deg | 60.2, 59.9, 59.9 deg | at least 55 deg | not met at ss_hot | model bench |
| Random jitter 10 kHz to 15 MHz, three rings, estimate | 3.39 ps | 3.54 ps | 3.23 ps | 12 ps at ss_hot | met | model bench, ISF and .noise estimate |
| Random jitter, one ring, estimate | 3.89 ps | 3.84 ps | 3.46 ps | 20 ps at ss_hot (stretch) | met at ss_hot | model bench, ISF and .noise estimate |
| Reference spur | -81.3 dBc | -63.3 dBc | -76.1 dBc | -35 dBc | met | spur bench, transistor PFD, pump and filter in lock |
| Slowest-band bottom | 334.6 MHz | 274.4 MHz | - | at most 500 MHz | reached at tt and ss_hot, not signed: the ring bench stopped on window checks | ring bench |
| Fastest-band top | 1079.4 MHz | 837.3 MHz | - | at least 750 MHz | reached at tt and ss_hot, not signed (as above) | ring bench |
| Smallest adjacent-band overlap | 21.8 % | 2.9 % | - | at least 5 % | not met at ss_hot, not signed (as above) | ring bench |
| Band codes 0 to 4 out of weight order | - | | | 0 (own row, tt) | not reached in CI (window check of band 1); 0 in a hand run of the stepped bench | band-order bench |
| Phase spacing error, rings 2 and 3 off, no mismatch | 0.58 ps | - | - | 10 ps (own row) | not signed: the ring bench stopped at its trim sweep | ring bench |
| Free-running change, one ring to two and to three, untrimmed | -0.006, -0.022 % | - | - | | | ring bench |
| Logic bench: failed checks, cases; unknown outputs after reset | 0, 17; 0 | | | 0, at least 6; 0 | met | logic bench (Icarus) |
| Lock point: band, control voltage, gain at lock, pump code | band 4, 1.0006 V, 90.8 MHz/V, code 31 | band 1, 0.568 V, 368 MHz/V, code 31 | band 7, 0.9395 V, 123 MHz/V, code 31 | | | loop and model benches, ring points and open runs of the whole deck |

In the CI run the loop bench at tt locked, joined and finished its transistor
run, then stopped on its correction check, which needs at least four REF
cycles with an error over 3 ps and found three (the errors fell from -13.5 ps
to under 0.7 ps by the fourth cycle). Its lock error, join step and power above
were computed afterwards from that run's waveform with the bench's own
functions; they are not signed, and the bench now leaves the correction figure
out instead of stopping. The ring bench at tt and the band-order bench stopped
on window checks (design notes, entry 26). ss_hot stops in the ring bench on
the window check of its join points in
band 1 at 0.86 V, and in the loop bench on its secant, which the steep low
end of band 1 leaves 0.54 % from 625 MHz after four open runs (design notes,
entries 26 and 28). At ff_cold the ring bench stops on its window check at the
top of band 1. Jitter is an estimate from the impulse sensitivity function
and .noise, with the REF buffer and divider taken at their 3 ps allowance.
The gain code saturates at 31 at every corner, because the two-point Kvco of
the repaired bands is near 135 MHz/V against the nominal 300 MHz/V (design
notes, entry 28). The transistor count is 2,209, of which 584 in each
sub-ring.

## 3. Open items

Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which CI prints.
The largest open items belong to the repaired sub-ring: its gain varies so much
over the control range that the gain code saturates and the bandwidth leaves
its range at tt and ss_hot, adjacent bands overlap by only 2.9 % at ss_hot, and
some ring readings at ss_hot and ff_cold still move by more than the 0.05 %
window check (design notes, entries 26 to 28). The enable-kick figure, the
sub-ring layout, the spacing bench, the relock sweep, the logic's OpenROAD
flow and the pump planted fault are not built yet. The loop run takes its
enables from a stimulus through kit standard cells (`sky130_fd_sc_hd__buf_1`),
not yet from the logic through d_cosim.

## 4. Set-up and commands

The machine needs ngspice 45, xschem, OpenVAF, Icarus Verilog, GNU make,
Python 3, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off.
The CI run of this edition ended `SIGNOFF FAIL`: three rows that are not on the
pending list got no value, because their benches stopped on their own checks
(section 2). The fixes are in this code and have not been through CI yet.

The typical transistor loop run, with its figures (about 70 CPU-minutes):

    make loop

The tests that CI runs (Python packages, netlists, unit tests, `signoff run`
on every configuration in `signoff/`, then the pending list):

    bash .ci/run

Its specification rows took 5,254 s (about 88 minutes) on 8 cores in the last CI run, before the planted faults ran.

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
