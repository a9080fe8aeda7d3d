Feedback divider bench, N = 16 to 24 at 625 and 750 MHz
* =============================================================================
* divider.spice   Division ratio, first fb edge and latency
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/tap_buffer.spice
.include ../../build/xschem/prescaler.spice
.include ../../build/xschem/program_counter.spice
.include ../../build/xschem/swallow_counter.spice
.include ../../spice/divider.spice

* -----------------------------------------------------------------------------
* Kit inverter standing for the ring's node driver and the logic's drivers
* -----------------------------------------------------------------------------
.subckt source_inverter in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Reset, released at 10 ns
* -----------------------------------------------------------------------------
vrstn rstn 0 PWL(0 0 10n 0 10.1n {vdd})
xrst  rstn rst vdd 0 source_inverter

* -----------------------------------------------------------------------------
* One divider per case: N = 4 P + S with P on p2..p0 and S on s1..s0
* -----------------------------------------------------------------------------
* N = 16 (P = 4, S = 0) at 625 MHz
vsrc_n16_625 src_n16_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n16_625 src_n16_625 vc_n16_625 vdd 0 source_inverter
cnode_n16_625 vc_n16_625 0 20f
xtap_n16_625 vc_n16_625 clk_n16_625 vdd 0 tap_buffer
xdiv_n16_625 clk_n16_625 0 0 vdd 0 0 rst fb_n16_625 vdd 0 divider
cpfd_n16_625 fb_n16_625 0 10f

* N = 19 (P = 4, S = 3) at 625 MHz
vsrc_n19_625 src_n19_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n19_625 src_n19_625 vc_n19_625 vdd 0 source_inverter
cnode_n19_625 vc_n19_625 0 20f
xtap_n19_625 vc_n19_625 clk_n19_625 vdd 0 tap_buffer
xdiv_n19_625 clk_n19_625 0 0 vdd vdd vdd rst fb_n19_625 vdd 0 divider
cpfd_n19_625 fb_n19_625 0 10f

* N = 20 (P = 5, S = 0) at 625 MHz
vsrc_n20_625 src_n20_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n20_625 src_n20_625 vc_n20_625 vdd 0 source_inverter
cnode_n20_625 vc_n20_625 0 20f
xtap_n20_625 vc_n20_625 clk_n20_625 vdd 0 tap_buffer
xdiv_n20_625 clk_n20_625 vdd 0 vdd 0 0 rst fb_n20_625 vdd 0 divider
cpfd_n20_625 fb_n20_625 0 10f

* N = 21 (P = 5, S = 1) at 625 MHz
vsrc_n21_625 src_n21_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n21_625 src_n21_625 vc_n21_625 vdd 0 source_inverter
cnode_n21_625 vc_n21_625 0 20f
xtap_n21_625 vc_n21_625 clk_n21_625 vdd 0 tap_buffer
xdiv_n21_625 clk_n21_625 vdd 0 vdd vdd 0 rst fb_n21_625 vdd 0 divider
cpfd_n21_625 fb_n21_625 0 10f

* N = 22 (P = 5, S = 2) at 625 MHz
vsrc_n22_625 src_n22_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n22_625 src_n22_625 vc_n22_625 vdd 0 source_inverter
cnode_n22_625 vc_n22_625 0 20f
xtap_n22_625 vc_n22_625 clk_n22_625 vdd 0 tap_buffer
xdiv_n22_625 clk_n22_625 vdd 0 vdd 0 vdd rst fb_n22_625 vdd 0 divider
cpfd_n22_625 fb_n22_625 0 10f

* N = 24 (P = 6, S = 0) at 625 MHz
vsrc_n24_625 src_n24_625 0 PULSE(0 {vdd} 0.3n 40p 40p 0.7600n 1.6000n)
xdrive_n24_625 src_n24_625 vc_n24_625 vdd 0 source_inverter
cnode_n24_625 vc_n24_625 0 20f
xtap_n24_625 vc_n24_625 clk_n24_625 vdd 0 tap_buffer
xdiv_n24_625 clk_n24_625 0 vdd vdd 0 0 rst fb_n24_625 vdd 0 divider
cpfd_n24_625 fb_n24_625 0 10f

* N = 16 (P = 4, S = 0) at 750 MHz
vsrc_n16_750 src_n16_750 0 PULSE(0 {vdd} 0.3n 40p 40p 0.6267n 1.3333n)
xdrive_n16_750 src_n16_750 vc_n16_750 vdd 0 source_inverter
cnode_n16_750 vc_n16_750 0 20f
xtap_n16_750 vc_n16_750 clk_n16_750 vdd 0 tap_buffer
xdiv_n16_750 clk_n16_750 0 0 vdd 0 0 rst fb_n16_750 vdd 0 divider
cpfd_n16_750 fb_n16_750 0 10f

* N = 20 (P = 5, S = 0) at 750 MHz
vsrc_n20_750 src_n20_750 0 PULSE(0 {vdd} 0.3n 40p 40p 0.6267n 1.3333n)
xdrive_n20_750 src_n20_750 vc_n20_750 vdd 0 source_inverter
cnode_n20_750 vc_n20_750 0 20f
xtap_n20_750 vc_n20_750 clk_n20_750 vdd 0 tap_buffer
xdiv_n20_750 clk_n20_750 vdd 0 vdd 0 0 rst fb_n20_750 vdd 0 divider
cpfd_n20_750 fb_n20_750 0 10f

* N = 24 (P = 6, S = 0) at 750 MHz
vsrc_n24_750 src_n24_750 0 PULSE(0 {vdd} 0.3n 40p 40p 0.6267n 1.3333n)
xdrive_n24_750 src_n24_750 vc_n24_750 vdd 0 source_inverter
cnode_n24_750 vc_n24_750 0 20f
xtap_n24_750 vc_n24_750 clk_n24_750 vdd 0 tap_buffer
xdiv_n24_750 clk_n24_750 0 vdd vdd 0 0 rst fb_n24_750 vdd 0 divider
cpfd_n24_750 fb_n24_750 0 10f

* Known answer for the measurements: period 20 T, first edge 20 T after the clock edge
vknown_clk known_clk 0 PULSE(0 {vdd} 10.5n 40p 40p 0.76n 1.6n)
vknown_out known_out 0 PULSE(0 {vdd} 41.25n 40p 40p 16n 32n)

.control
set num_threads=1
option method=trap
tran 8p 166n
let supply = v(vdd)[1]
let half = supply / 2
let trel = 10.1e-9
let failures = 0

* first fb edge, division ratio and latency against the divider clock
* known
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(known_clk)=$&half rise=1  from=$&trel
meas tran cn  when v(known_clk)=$&half rise=61 from=$&trel
meas tran o1  when v(known_out)=$&half rise=1  from=$&trel
meas tran o4  when v(known_out)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on known
  let failures = failures + 1
else
  let period = (cn - c1) / 60
  let ratio_known = (o4 - o1) / (3 * period)
  let first_edge_known = floor((o1 - c1) / period) + 1
  let latency_ps_known = 1e12 * (o1 - c1 - (first_edge_known - 1) * period)
  print ratio_known first_edge_known latency_ps_known
  if abs(ratio_known - 20) > 0.01 or first_edge_known <> 20
    echo wrong division on known
    let failures = failures + 1
  end
end
* n16_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n16_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n16_625)=$&half rise=49 from=$&trel
meas tran o1  when v(fb_n16_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n16_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n16_625
  let failures = failures + 1
else
  let period = (cn - c1) / 48
  let ratio_n16_625 = (o4 - o1) / (3 * period)
  let first_edge_n16_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n16_625 = 1e12 * (o1 - c1 - (first_edge_n16_625 - 1) * period)
  print ratio_n16_625 first_edge_n16_625 latency_ps_n16_625
  if abs(ratio_n16_625 - 16) > 0.01 or first_edge_n16_625 <> 16
    echo wrong division on n16_625
    let failures = failures + 1
  end
end
* n19_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n19_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n19_625)=$&half rise=58 from=$&trel
meas tran o1  when v(fb_n19_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n19_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n19_625
  let failures = failures + 1
else
  let period = (cn - c1) / 57
  let ratio_n19_625 = (o4 - o1) / (3 * period)
  let first_edge_n19_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n19_625 = 1e12 * (o1 - c1 - (first_edge_n19_625 - 1) * period)
  print ratio_n19_625 first_edge_n19_625 latency_ps_n19_625
  if abs(ratio_n19_625 - 19) > 0.01 or first_edge_n19_625 <> 19
    echo wrong division on n19_625
    let failures = failures + 1
  end
end
* n20_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n20_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n20_625)=$&half rise=61 from=$&trel
meas tran o1  when v(fb_n20_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n20_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n20_625
  let failures = failures + 1
else
  let period = (cn - c1) / 60
  let ratio_n20_625 = (o4 - o1) / (3 * period)
  let first_edge_n20_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n20_625 = 1e12 * (o1 - c1 - (first_edge_n20_625 - 1) * period)
  print ratio_n20_625 first_edge_n20_625 latency_ps_n20_625
  if abs(ratio_n20_625 - 20) > 0.01 or first_edge_n20_625 <> 20
    echo wrong division on n20_625
    let failures = failures + 1
  end
end
* n21_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n21_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n21_625)=$&half rise=64 from=$&trel
meas tran o1  when v(fb_n21_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n21_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n21_625
  let failures = failures + 1
else
  let period = (cn - c1) / 63
  let ratio_n21_625 = (o4 - o1) / (3 * period)
  let first_edge_n21_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n21_625 = 1e12 * (o1 - c1 - (first_edge_n21_625 - 1) * period)
  print ratio_n21_625 first_edge_n21_625 latency_ps_n21_625
  if abs(ratio_n21_625 - 21) > 0.01 or first_edge_n21_625 <> 21
    echo wrong division on n21_625
    let failures = failures + 1
  end
end
* n22_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n22_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n22_625)=$&half rise=67 from=$&trel
meas tran o1  when v(fb_n22_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n22_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n22_625
  let failures = failures + 1
else
  let period = (cn - c1) / 66
  let ratio_n22_625 = (o4 - o1) / (3 * period)
  let first_edge_n22_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n22_625 = 1e12 * (o1 - c1 - (first_edge_n22_625 - 1) * period)
  print ratio_n22_625 first_edge_n22_625 latency_ps_n22_625
  if abs(ratio_n22_625 - 22) > 0.01 or first_edge_n22_625 <> 22
    echo wrong division on n22_625
    let failures = failures + 1
  end
end
* n24_625
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n24_625)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n24_625)=$&half rise=73 from=$&trel
meas tran o1  when v(fb_n24_625)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n24_625)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n24_625
  let failures = failures + 1
else
  let period = (cn - c1) / 72
  let ratio_n24_625 = (o4 - o1) / (3 * period)
  let first_edge_n24_625 = floor((o1 - c1) / period) + 1
  let latency_ps_n24_625 = 1e12 * (o1 - c1 - (first_edge_n24_625 - 1) * period)
  print ratio_n24_625 first_edge_n24_625 latency_ps_n24_625
  if abs(ratio_n24_625 - 24) > 0.01 or first_edge_n24_625 <> 24
    echo wrong division on n24_625
    let failures = failures + 1
  end
end
* n16_750
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n16_750)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n16_750)=$&half rise=49 from=$&trel
meas tran o1  when v(fb_n16_750)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n16_750)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n16_750
  let failures = failures + 1
else
  let period = (cn - c1) / 48
  let ratio_n16_750 = (o4 - o1) / (3 * period)
  let first_edge_n16_750 = floor((o1 - c1) / period) + 1
  let latency_ps_n16_750 = 1e12 * (o1 - c1 - (first_edge_n16_750 - 1) * period)
  print ratio_n16_750 first_edge_n16_750 latency_ps_n16_750
  if abs(ratio_n16_750 - 16) > 0.01 or first_edge_n16_750 <> 16
    echo wrong division on n16_750
    let failures = failures + 1
  end
end
* n20_750
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n20_750)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n20_750)=$&half rise=61 from=$&trel
meas tran o1  when v(fb_n20_750)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n20_750)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n20_750
  let failures = failures + 1
else
  let period = (cn - c1) / 60
  let ratio_n20_750 = (o4 - o1) / (3 * period)
  let first_edge_n20_750 = floor((o1 - c1) / period) + 1
  let latency_ps_n20_750 = 1e12 * (o1 - c1 - (first_edge_n20_750 - 1) * period)
  print ratio_n20_750 first_edge_n20_750 latency_ps_n20_750
  if abs(ratio_n20_750 - 20) > 0.01 or first_edge_n20_750 <> 20
    echo wrong division on n20_750
    let failures = failures + 1
  end
end
* n24_750
let c1 = -1
let cn = -1
let o1 = -1
let o4 = -1
meas tran c1  when v(clk_n24_750)=$&half rise=1  from=$&trel
meas tran cn  when v(clk_n24_750)=$&half rise=73 from=$&trel
meas tran o1  when v(fb_n24_750)=$&half rise=1  from=$&trel
meas tran o4  when v(fb_n24_750)=$&half rise=4  from=$&trel
if c1 < 0 or cn < 0 or o1 < 0 or o4 < 0
  echo missing edges on n24_750
  let failures = failures + 1
else
  let period = (cn - c1) / 72
  let ratio_n24_750 = (o4 - o1) / (3 * period)
  let first_edge_n24_750 = floor((o1 - c1) / period) + 1
  let latency_ps_n24_750 = 1e12 * (o1 - c1 - (first_edge_n24_750 - 1) * period)
  print ratio_n24_750 first_edge_n24_750 latency_ps_n24_750
  if abs(ratio_n24_750 - 24) > 0.01 or first_edge_n24_750 <> 24
    echo wrong division on n24_750
    let failures = failures + 1
  end
end

print failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
