* flags_tb: divider, detector and flags into a flop on clk_div's falling edge through a clock-tree delay
* run from the repository root after make build/xschem/{pd,flags,tspc,tapbuf}.spice: ngspice -b benches/flags_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/pd.spice
.include build/xschem/flags.spice
.include build/xschem/tspc.spice
.include build/xschem/tapbuf.spice
.include spice/div8.spice

.param fin=1.5e9 per={1/fin} edge=25p start=50p skew=3p cycles=11
.csparam vdd={vdd}
.csparam per={per}
.csparam start={start}
.csparam cycles={cycles}
.csparam skew={skew}
.csparam edge={edge}
.option method=trap

vdd vdd 0 {vdd}

* line-like clock node and its tap buffer
.subckt node_driver in out tap vdd vss
rsrc in in_r 50
xinv1 in_r mid vdd vss node_inv nf=2
xinv2 mid out vdd vss node_inv nf=1
cline out vss 0.25f
xtap out tap vdd vss tapbuf
.ends
.subckt node_inv in out vdd vss nf=1
Np out in vdd vdd pmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
Nn out in vss vss nmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
cw out vss {cwire}
.ends

* core-side flop of the logic: TSPC, rising edge, with an output inverter
.subckt logic_flop clk d q vdd vss
Np1 x1_s d vdd vdd pmos_rvt nfin=1
Np2 x1 clk x1_s vdd pmos_rvt nfin=1
Nn1 x1 d vss vss nmos_rvt nfin=1
Np3 x2 clk vdd vdd pmos_rvt nfin=1
Nn2 x2 x1 x2_s vss nmos_rvt nfin=1
Nn3 x2_s clk vss vss nmos_rvt nfin=1
Np4 qb x2 vdd vdd pmos_rvt nfin=1
Nn4 qb x2 qb_s vss nmos_rvt nfin=1
Nn5 qb_s clk vss vss nmos_rvt nfin=1
xout qb q vdd vss node_inv nf=1
.ends

* clocks: tap 16 alternates skew late and skew early against the next tap 0 edge
va ck0_src 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
va4 ck4_src 0 pulse(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
* tap 12 starts high, as it is at tap 0 edges in a running line
va12 ck12_src 0 pulse({vdd} 0 {start+per/4} {edge} {edge} {per/2-edge} {per})
vb1 ck16_src ck16_mid pulse(0 {vdd} {start+per+skew} {edge} {edge} {per/2-edge} {2*per})
vb2 ck16_mid 0 pulse(0 {vdd} {start+2*per-skew} {edge} {edge} {per/2-edge} {2*per})
xd0 ck0_src ck0 tap0 vdd 0 node_driver
xd4 ck4_src ck4 tap4 vdd 0 node_driver
xd12 ck12_src ck12 tap12 vdd 0 node_driver
xd16 ck16_src ck16 tap16 vdd 0 node_driver

* tap loads: 2 fF each, tap0's made up of the divider, the flags and a dummy
ctap0 tap0 0 1.2f
ctap4 tap4 0 1.9f
ctap12 tap12 0 1.9f
ctap16 tap16 0 2f

xpd ck0 ck16 late vdd 0 pd
xdiv tap0 clk_div vdd 0 div8
xflags late tap0 tap4 tap12 clk_div late_seen early_seen guard vdd 0 flags
cdiv clk_div 0 1f
cout1 late_seen 0 0.5f
cout2 early_seen 0 0.5f
cout3 guard 0 0.5f
xpump_load late pump_in vdd 0 node_inv nf=2

* clock tree: inverted clk_div through about 150 ps of buffers at tt
xtree1 clk_div tree1 vdd 0 node_inv nf=1
ctree1 tree1 0 1.4f
xtree2 tree1 tree2 vdd 0 node_inv nf=1
ctree2 tree2 0 1.4f
xtree3 tree2 tree3 vdd 0 node_inv nf=1
ctree3 tree3 0 1.4f
xtree4 tree3 tree4 vdd 0 node_inv nf=1
ctree4 tree4 0 1.4f
xtree5 tree4 logic_clk vdd 0 node_inv nf=2

xf_late logic_clk late_seen seen_late vdd 0 logic_flop
xf_early logic_clk early_seen seen_early vdd 0 logic_flop
xf_guard logic_clk guard seen_guard vdd 0 logic_flop

.control
let vh = vdd / 2
set vhs = "$&vh"
let t_stop = start + (8 * cycles + 0.5) * per
let t_count = start + 2 * 8 * per
* uic because the TSPC stages have floating nodes and no operating point
tran 2p $&t_stop uic

* clock-tree delay and divider delay
meas tran t_div_fall when v(clk_div)=$vhs fall=2
meas tran t_tree when v(logic_clk)=$vhs rise=1 td=$&t_div_fall
meas tran t_div_rise when v(clk_div)=$vhs rise=3
let t_before = t_div_rise - per
meas tran t_tap0 when v(tap0)=$vhs rise=1 td=$&t_before
let tree_delay_ps = (t_tree - t_div_fall) * 1e12
let div_delay_ps = (t_div_rise - t_tap0) * 1e12
echo "tree_delay_ps = $&tree_delay_ps"
echo "div_delay_ps = $&div_delay_ps"

* count the divided cycles in which the logic's flops saw both flags
* Edges are counted from two divided cycles after the start, not by number from time zero, because
* the tree makes short edges while it settles and their count differs between corners.
let div_cycles = 0
let both_flags_cycles = 0
let guard_cycles = 0
let k = 1
while k <= cycles - 3
  set kk = "$&k"
  meas tran t_edge when v(logic_clk)=$vhs rise=$kk td=$&t_count
  let t_look = t_edge + 60p
  meas tran s_late find v(seen_late) at=$&t_look
  meas tran s_early find v(seen_early) at=$&t_look
  meas tran s_guard find v(seen_guard) at=$&t_look
  let div_cycles = div_cycles + 1
  if s_late > vh
    if s_early > vh
      let both_flags_cycles = both_flags_cycles + 1
    end
  end
  if s_guard > vh
    let guard_cycles = guard_cycles + 1
  end
  let k = k + 1
end

* margins: the clear pulse ends before the next window opens, outputs settle long before the flop
meas tran t_div_edge when v(clk_div)=$vhs rise=3
meas tran t_clear_end when v(xflags.clear_n)=$vhs rise=1 td=$&t_div_edge
meas tran t_window when v(xflags.window)=$vhs rise=1 td=$&t_div_edge
let clear_margin_ps = (t_window - t_clear_end) * 1e12
let clear_end_ps = (t_clear_end - t_div_edge) * 1e12

echo "div_cycles = $&div_cycles"
echo "both_flags_cycles = $&both_flags_cycles"
echo "guard_cycles = $&guard_cycles"
echo "clear_end_ps = $&clear_end_ps"
echo "clear_margin_ps = $&clear_margin_ps"
destroy all

* every decision late: early_seen must be cleared in each divided cycle after the first
let pw = per / 2 - edge
let t_late = start + per + skew
alter @vb1[pulse] = [ 0 $&vdd $&t_late $&edge $&edge $&pw $&per ]
alter @vb2[pulse] = [ 0 0 0 $&edge $&edge $&pw $&per ]
let t_stop = start + 6.5 * 8 * per
tran 2p $&t_stop uic
let late_only_cycles = 0
let k = 1
while k <= 3
  set kk = "$&k"
  meas tran t_edge when v(logic_clk)=$vhs rise=$kk td=$&t_count
  let t_look = t_edge + 60p
  meas tran s_late find v(seen_late) at=$&t_look
  meas tran s_early find v(seen_early) at=$&t_look
  if s_late > vh
    if s_early < vh
      let late_only_cycles = late_only_cycles + 1
    end
  end
  let k = k + 1
end
echo "late_only_cycles = $&late_only_cycles"
.endc

.end
