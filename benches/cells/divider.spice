Feedback divider bench, N = 16 to 24 on a rising clock
* =============================================================================
* divider.spice   Highest exactly counted clock, first fb edge
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/tap_buffer.spice
.include ../../build/xschem/prescaler.spice
.include ../../build/xschem/program_counter.spice
.include ../../build/xschem/swallow_counter.spice
.include ../../spice/divider.spice

* -----------------------------------------------------------------------------
* Kit inverter standing for the ring's node driver
* -----------------------------------------------------------------------------
.subckt source_inverter in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

* -----------------------------------------------------------------------------
* Clock plan in GHz
* -----------------------------------------------------------------------------
* The required count frequency is 1.2 times the fastest band's top, keyed on
* the corner's supply: 1.71 V at ss_hot, 1.8 V at tt and 1.89 V at ff_cold.
.param frequired = {vdd < 1.75 ? 1.1 : (vdd < 1.85 ? 1.5 : 1.95)}
.param fstart    = {0.6 * frequired}
.param fsweep    = {0.8 * frequired}
.param fend      = {1.75 * fsweep}
.param rate      = 0.1
.param trel      = 10.1n
.param tsweep24  = {trel + 28.5 / (fstart * 1e9)}
.param tstop     = {tsweep24 + 24 / (rate * fsweep * 1e9) * (1 - fsweep / fend)}
.csparam frequired = {frequired}
.csparam fstart    = {fstart}
.csparam trel      = {trel}
.csparam tstop     = {tstop}

* Each clock runs at fstart through reset and the first fb edge, then rises
* by the factor exp(rate * N / 24) every N cycles, so every N sweeps from
* fsweep to fend in the same time. cyc_* holds the clock's cycle count and
* freq_* its frequency.
.subckt sweep_clock cyc freq src VDD VSS n=16
.param tsweep = {trel + (n + 4.5) / (fstart * 1e9)}
.param slope  = {rate / 24 * fsweep * 1e9}
bcyc  cyc  VSS V = time < {tsweep} ? {fstart * 1e9} * (time - {trel}) + 0.5 : {n + 5} - {24 / rate} * ln(1 - {slope} * (time - {tsweep}))
bfreq freq VSS V = time < {tsweep} ? {fstart} : {fsweep} / (1 - {slope} * (time - {tsweep}))
bsrc  src  VSS V = v(VDD, VSS) / 2 * (1 - tanh(4 * sin(2 * pi * v(cyc, VSS))))
.ends

vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Reset, released half a cycle away from any clock edge
* -----------------------------------------------------------------------------
vrstn rstn 0 PWL(0 0 10n 0 10.1n {vdd})
xrst  rstn rst vdd 0 source_inverter

* -----------------------------------------------------------------------------
* One divider per N = 4 P + S, P on p2..p0 and S on s1..s0, fed as in the IP
* -----------------------------------------------------------------------------
* N = 16 (P = 4, S = 0)
xclock_n16 cyc_n16 freq_n16 src_n16 vdd 0 sweep_clock n=16
xdrive_n16 src_n16 vc_n16 vdd 0 source_inverter
cnode_n16  vc_n16 0 20f
xtap_n16   vc_n16 clk_n16 vdd 0 tap_buffer
xdiv_n16   clk_n16 0 0 vdd 0 0 rst fb_n16 vdd 0 divider
cpfd_n16   fb_n16 0 10f

* N = 17 (P = 4, S = 1)
xclock_n17 cyc_n17 freq_n17 src_n17 vdd 0 sweep_clock n=17
xdrive_n17 src_n17 vc_n17 vdd 0 source_inverter
cnode_n17  vc_n17 0 20f
xtap_n17   vc_n17 clk_n17 vdd 0 tap_buffer
xdiv_n17   clk_n17 0 0 vdd vdd 0 rst fb_n17 vdd 0 divider
cpfd_n17   fb_n17 0 10f

* N = 18 (P = 4, S = 2)
xclock_n18 cyc_n18 freq_n18 src_n18 vdd 0 sweep_clock n=18
xdrive_n18 src_n18 vc_n18 vdd 0 source_inverter
cnode_n18  vc_n18 0 20f
xtap_n18   vc_n18 clk_n18 vdd 0 tap_buffer
xdiv_n18   clk_n18 0 0 vdd 0 vdd rst fb_n18 vdd 0 divider
cpfd_n18   fb_n18 0 10f

* N = 19 (P = 4, S = 3)
xclock_n19 cyc_n19 freq_n19 src_n19 vdd 0 sweep_clock n=19
xdrive_n19 src_n19 vc_n19 vdd 0 source_inverter
cnode_n19  vc_n19 0 20f
xtap_n19   vc_n19 clk_n19 vdd 0 tap_buffer
xdiv_n19   clk_n19 0 0 vdd vdd vdd rst fb_n19 vdd 0 divider
cpfd_n19   fb_n19 0 10f

* N = 20 (P = 5, S = 0)
xclock_n20 cyc_n20 freq_n20 src_n20 vdd 0 sweep_clock n=20
xdrive_n20 src_n20 vc_n20 vdd 0 source_inverter
cnode_n20  vc_n20 0 20f
xtap_n20   vc_n20 clk_n20 vdd 0 tap_buffer
xdiv_n20   clk_n20 vdd 0 vdd 0 0 rst fb_n20 vdd 0 divider
cpfd_n20   fb_n20 0 10f

* N = 21 (P = 5, S = 1)
xclock_n21 cyc_n21 freq_n21 src_n21 vdd 0 sweep_clock n=21
xdrive_n21 src_n21 vc_n21 vdd 0 source_inverter
cnode_n21  vc_n21 0 20f
xtap_n21   vc_n21 clk_n21 vdd 0 tap_buffer
xdiv_n21   clk_n21 vdd 0 vdd vdd 0 rst fb_n21 vdd 0 divider
cpfd_n21   fb_n21 0 10f

* N = 22 (P = 5, S = 2)
xclock_n22 cyc_n22 freq_n22 src_n22 vdd 0 sweep_clock n=22
xdrive_n22 src_n22 vc_n22 vdd 0 source_inverter
cnode_n22  vc_n22 0 20f
xtap_n22   vc_n22 clk_n22 vdd 0 tap_buffer
xdiv_n22   clk_n22 vdd 0 vdd 0 vdd rst fb_n22 vdd 0 divider
cpfd_n22   fb_n22 0 10f

* N = 23 (P = 5, S = 3)
xclock_n23 cyc_n23 freq_n23 src_n23 vdd 0 sweep_clock n=23
xdrive_n23 src_n23 vc_n23 vdd 0 source_inverter
cnode_n23  vc_n23 0 20f
xtap_n23   vc_n23 clk_n23 vdd 0 tap_buffer
xdiv_n23   clk_n23 vdd 0 vdd vdd vdd rst fb_n23 vdd 0 divider
cpfd_n23   fb_n23 0 10f

* N = 24 (P = 6, S = 0)
xclock_n24 cyc_n24 freq_n24 src_n24 vdd 0 sweep_clock n=24
xdrive_n24 src_n24 vc_n24 vdd 0 source_inverter
cnode_n24  vc_n24 0 20f
xtap_n24   vc_n24 clk_n24 vdd 0 tap_buffer
xdiv_n24   clk_n24 0 vdd vdd 0 0 rst fb_n24 vdd 0 divider
cpfd_n24   fb_n24 0 10f

.control
set num_threads=1
option method=trap
set cases = ( 16 17 18 19 20 21 22 23 24 )
save v(vdd)
foreach n $cases
  save v(clk_n$n) v(fb_n$n) v(cyc_n$n) v(freq_n$n)
end
tran 10p $&tstop
let supply = v(vdd)[0]
let half = supply / 2
let failures = 0
let late = time gt trel
let fmax_count_mhz = 1e6

foreach n $cases
  let ratio = $n

  * first fb edge after reset, counted in clock edges at fstart
  * The count holds while the clock-to-fb latency stays under one cycle.
  let c1 = -1
  let o1 = -1
  meas tran c1 when v(clk_n$n)=half rise=1 from=trel
  meas tran o1 when v(fb_n$n)=half rise=1 from=trel
  if c1 < 0 or o1 < 0
    echo missing first edges on n$n
    let failures = failures + 1
    let first_edge_n$n = 0
  else
    let first_edge_n$n = floor((o1 - c1) * fstart * 1e9) + 1
    print first_edge_n$n
    if first_edge_n$n <> ratio
      echo wrong first edge on n$n
      let failures = failures + 1
    end
  end

  * clock cycles in every fb period, up to the first wrong count
  * With no wrong count the figure is the sweep's last full period, a lower bound.
  let high = v(fb_n$n) gt half
  let last = length(high) - 1
  let edges = floor(mean(((high[1,last] - high[0,last - 1]) gt 0) * late[1,last]) * last + 0.5)
  let k = 1
  let reached = 0
  let wrong = 0
  while k < edges and wrong eq 0
    let edge = -1
    let before = -1
    meas tran edge when v(fb_n$n)=half rise=k from=trel
    meas tran before find v(cyc_n$n) at=edge
    let k = k + 1
    let edge = -1
    let after = -1
    let frequency = -1
    meas tran edge when v(fb_n$n)=half rise=k from=trel
    meas tran after find v(cyc_n$n) at=edge
    meas tran frequency find v(freq_n$n) at=edge
    if abs(after - before - ratio) > 0.5
      let wrong = 1
      let count_wrong_n$n = after - before
    else
      let reached = 1e3 * frequency
    end
  end
  let fmax_count_n$n = reached
  print fmax_count_n$n
  if wrong > 0
    print count_wrong_n$n
  end
  if reached < 1e3 * frequired
    echo count wrong or not reached below the required clock on n$n
    let failures = failures + 1
  end
  if reached < fmax_count_mhz
    let fmax_count_mhz = reached
  end
end

let frequired_mhz = 1e3 * frequired
print frequired_mhz fmax_count_mhz failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
