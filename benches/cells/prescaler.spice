Prescaler 4/5 bench, both modes on a rising clock
* =============================================================================
* prescaler.spice   Highest exactly divided clock, first edge, clock load
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/tap_buffer.spice
.include ../../build/xschem/prescaler.spice
.include ../../build/xschem/program_counter.spice

* -----------------------------------------------------------------------------
* Kit inverter standing for the ring's node driver and the logic's drivers
* -----------------------------------------------------------------------------
.subckt source_inverter in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

* -----------------------------------------------------------------------------
* Clock plan in GHz, as on the divider bench
* -----------------------------------------------------------------------------
* The required division frequency is 1.2 times the fastest band's top, keyed
* on the corner's supply: 1.71 V at ss_hot, 1.8 V at tt and 1.89 V at ff_cold.
.param frequired = {vdd < 1.75 ? 1.1 : (vdd < 1.85 ? 1.5 : 1.95)}
.param fstart    = {0.6 * frequired}
.param fsweep    = {0.8 * frequired}
.param fend      = {2 * fsweep}
.param rate      = 0.1
.param trel      = 20.1n
.param tsweep5   = {trel + 9.5 / (fstart * 1e9)}
.param tstop     = {tsweep5 + 24 / (rate * fsweep * 1e9) * (1 - fsweep / fend)}
.csparam frequired = {frequired}
.csparam fstart    = {fstart}
.csparam trel      = {trel}
.csparam tstop     = {tstop}

* Each clock runs at fstart through reset and the first output edge, then
* rises by the factor exp(rate / 24) every cycle.
.subckt sweep_clock cyc freq src VDD VSS n=4
.param tsweep = {trel + (n + 4.5) / (fstart * 1e9)}
.param slope  = {rate / 24 * fsweep * 1e9}
bcyc  cyc  VSS V = time < {tsweep} ? {fstart * 1e9} * (time - {trel}) + 0.5 : {n + 5} - {24 / rate} * ln(1 - {slope} * (time - {tsweep}))
bfreq freq VSS V = time < {tsweep} ? {fstart} : {fsweep} / (1 - {slope} * (time - {tsweep}))
bsrc  src  VSS V = v(VDD, VSS) / 2 * (1 - tanh(4 * sin(2 * pi * v(cyc, VSS))))
.ends

vdd  vdd  0 {vdd}
vtap vtap 0 {vdd}
vref vref 0 {vdd}

* -----------------------------------------------------------------------------
* Reset, released half a cycle away from any clock edge
* -----------------------------------------------------------------------------
vrstn rstn 0 PWL(0 0 20n 0 20.1n {vdd})
xrst  rstn rst vdd 0 source_inverter

* -----------------------------------------------------------------------------
* Mode 0, divide by 4, loaded by the program counter
* -----------------------------------------------------------------------------
xclock_mod0 cyc_mod0 freq_mod0 src_mod0 vdd 0 sweep_clock n=4
xdrive_mod0 src_mod0 vc_mod0 vdd 0 source_inverter
cnode_mod0  vc_mod0 0 20f
xtap_mod0   vc_mod0 clk_mod0 vtap 0 tap_buffer
xpre_mod0   clk_mod0 0 rst out_mod0 vdd 0 prescaler
xload_mod0  out_mod0 vdd 0 rst lq0_mod0 lq0b_mod0 lr1_mod0 lq2_mod0 lfb_mod0 vdd 0 program_counter
cw_mod0     out_mod0 0 2f                                 $ estimated wire load

* Reference tap buffer without load, for the prescaler clock input charge
xtap_ref vc_mod0 clk_ref vref 0 tap_buffer

* -----------------------------------------------------------------------------
* Mode 1, divide by 5, loaded by the program counter
* -----------------------------------------------------------------------------
xclock_mod1 cyc_mod1 freq_mod1 src_mod1 vdd 0 sweep_clock n=5
xdrive_mod1 src_mod1 vc_mod1 vdd 0 source_inverter
cnode_mod1  vc_mod1 0 20f
xtap_mod1   vc_mod1 clk_mod1 vdd 0 tap_buffer
xpre_mod1   clk_mod1 vdd rst out_mod1 vdd 0 prescaler
xload_mod1  out_mod1 vdd 0 rst lq0_mod1 lq0b_mod1 lr1_mod1 lq2_mod1 lfb_mod1 vdd 0 program_counter
cw_mod1     out_mod1 0 2f                                 $ estimated wire load

.control
set num_threads=1
option method=trap
save v(vdd) v(clk_mod0) v(out_mod0) v(cyc_mod0) v(freq_mod0) v(clk_mod1) v(out_mod1) v(cyc_mod1) v(freq_mod1)
save i(vtap) i(vref)
tran 5p $&tstop
let supply = v(vdd)[0]
let half = supply / 2
let failures = 0
let late = time gt trel
let fmax_divide_mhz = 1e6

foreach mode 0 1
  let ratio = 4 + $mode

  * first output edge after reset, counted in clock edges at fstart
  * The count holds while the clock-to-output latency stays under one cycle.
  let c1 = -1
  let o1 = -1
  meas tran c1 when v(clk_mod$mode)=half rise=1 from=trel
  meas tran o1 when v(out_mod$mode)=half rise=1 from=trel
  if c1 < 0 or o1 < 0
    echo missing first edges on mod$mode
    let failures = failures + 1
    let first_edge_mod$mode = 0
  else
    let first_edge_mod$mode = floor((o1 - c1) * fstart * 1e9) + 1
    let latency_ps_mod$mode = 1e12 * (o1 - c1 - (first_edge_mod$mode - 1) / (fstart * 1e9))
    print first_edge_mod$mode latency_ps_mod$mode
    if first_edge_mod$mode <> ratio
      echo wrong first edge on mod$mode
      let failures = failures + 1
    end
  end

  * clock cycles in every output period, up to the first wrong count
  * With no wrong count the figure is the sweep's last full period, a lower bound.
  let high = v(out_mod$mode) gt half
  let last = length(high) - 1
  let edges = floor(mean(((high[1,last] - high[0,last - 1]) gt 0) * late[1,last]) * last + 0.5)
  let k = 1
  let reached = 0
  let wrong = 0
  while k < edges and wrong eq 0
    let edge = -1
    let before = -1
    meas tran edge when v(out_mod$mode)=half rise=k from=trel
    meas tran before find v(cyc_mod$mode) at=edge
    let k = k + 1
    let edge = -1
    let after = -1
    let frequency = -1
    meas tran edge when v(out_mod$mode)=half rise=k from=trel
    meas tran after find v(cyc_mod$mode) at=edge
    meas tran frequency find v(freq_mod$mode) at=edge
    if abs(after - before - ratio) > 0.5
      let wrong = 1
      let count_wrong_mod$mode = after - before
    else
      let reached = 1e3 * frequency
    end
  end
  let fmax_divide_mhz_mod$mode = reached
  print fmax_divide_mhz_mod$mode
  if wrong > 0
    print count_wrong_mod$mode
  end
  if reached < 1e3 * frequired
    echo division wrong or not reached below the required clock on mod$mode
    let failures = failures + 1
  end
  if reached < fmax_divide_mhz
    let fmax_divide_mhz = reached
  end
end

* prescaler clock input as charge from the tap buffer supply over six cycles at fstart
let from_time = trel + 0.5 / (fstart * 1e9)
let to_time = trel + 6.5 / (fstart * 1e9)
let qload = 1
let qref = 1
meas tran qload integ i(vtap) from=from_time to=to_time
meas tran qref  integ i(vref) from=from_time to=to_time
if qload >= 0 or qref >= 0
  echo no supply charge
  let failures = failures + 1
else
  let clock_load_ff = 1e15 * (qref - qload) / (6 * supply)
  print clock_load_ff
end

let frequired_mhz = 1e3 * frequired
print frequired_mhz fmax_divide_mhz failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
