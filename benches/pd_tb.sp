* pd_tb: bang-bang detector offset, window and decision delay
* run from the repository root after make build/xschem/pd.spice build/xschem/tapbuf.spice: ngspice -b benches/pd_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/pd.spice
.include build/xschem/tapbuf.spice

.param fin=1.5e9 per={1/fin} edge=25p start=50p
.csparam vdd={vdd}
.csparam per={per}
.csparam start={start}
.csparam edge={edge}
.option method=trap

vdd vdd 0 {vdd}

* line-like clock nodes: 50 ohm source, then a 1-fin inverter into a stage input's load
.subckt node_driver in out vdd vss
rsrc in in_r 50
xinv1 in_r mid vdd vss node_inv nf=2
xinv2 mid out vdd vss node_inv nf=1
cline out vss 0.25f
xtap out tap vdd vss tapbuf
ctap tap vss 2f
.ends
.subckt node_inv in out vdd vss nf=1
Np out in vdd vdd pmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
Nn out in vss vss nmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
cw out vss {cwire}
.ends

* b is the sum of two sources so that its delay can alternate from cycle to cycle
va a_src 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
vb1 b_src b_mid pulse(0 {vdd} {start+per} {edge} {edge} {per/2-edge} {per})
vb2 b_mid 0 pulse(0 0 0 {edge} {edge} {per/2-edge} {2*per})
xda a_src a vdd 0 node_driver
xdb b_src b vdd 0 node_driver

xpd a b late vdd 0 pd

* next stages: pump switch and flags input
xload1 late load_n vdd 0 node_inv nf=2
xload2 late load_f vdd 0 node_inv nf=1

.control
let vh = vdd/2
let pw = per/2 - edge
let t_sample = start + 4.4*per
let vhs_v = vdd / 2
set vhs = "$&vhs_v"
let level = 0.1 * vdd
set v10 = "$&level"
let level = 0.2 * vdd
set v20 = "$&level"
let level = 0.8 * vdd
set v80 = "$&level"
let level = 0.9 * vdd
set v90 = "$&level"

* every run starts with uic because the operating point does not converge at -40 C

* window: decisions at 0.4T, 0.7T, 1.3T and 1.6T
foreach frac 04 07 13 16
  let td = start + $frac * per / 10
  alter @vb1[pulse] = [ 0 $&vdd $&td $&edge $&edge $&pw $&per ]
  alter @vb2[pulse] = [ 0 0 0 $&edge $&edge $&pw $&per ]
  tran 1p $&t_sample uic
  let vlate = v(late)[length(v(late)) - 1]
  if vlate > vh
    echo "late_at_$frac = 1"
  else
    echo "late_at_$frac = 0"
  end
  destroy all
end

* offset: bisect the b-minus-a source skew between an early and a late decision
let lo = -10p
let hi = 10p
let n = 0
while n < 12
  let x = (lo + hi) / 2
  let td = start + per + x
  alter @vb1[pulse] = [ 0 $&vdd $&td $&edge $&edge $&pw $&per ]
  tran 1p $&t_sample uic
  let vlate = v(late)[length(v(late)) - 1]
  set result = 0
  if vlate > vh
    set result = 1
  end
  destroy all
  if $result
    let hi = x
  else
    let lo = x
  end
  let n = n + 1
end
let mid = (lo + hi) / 2
let bracket_ps = (hi - lo) * 1e12
let source_offset_ps = mid * 1e12
echo "source_offset_ps = $&source_offset_ps"
echo "bracket_ps = $&bracket_ps"

* the same skew measured at the detector pins, where the drivers end
let td = start + per + mid
alter @vb1[pulse] = [ 0 $&vdd $&td $&edge $&edge $&pw $&per ]
tran 1p $&t_sample uic
meas tran ta when v(a)=$&vh rise=5
meas tran tb when v(b)=$&vh rise=4
meas tran a_rise trig v(a) val=$v20 rise=5 targ v(a) val=$v80 rise=5
meas tran b_rise trig v(b) val=$v20 rise=4 targ v(b) val=$v80 rise=4
let offset_ps = (tb - ta) * 1e12
let a_rise_ps = a_rise * 1e12
let b_rise_ps = b_rise * 1e12
echo "offset_ps = $&offset_ps"
echo "a_rise_2080_ps = $&a_rise_ps"
echo "b_rise_2080_ps = $&b_rise_ps"
destroy all

* alternating b either side of the switching point: every decision and its delay from a's edge
* a's edges 2, 4, 6 and 8 must read late and 3, 5, 7 and 9 early, looked at where the source of a falls,
* which is just before the detector's reset
let per2 = 2 * per
let t_stop = start + 8.9 * per
foreach skew 5 1 0.3
  let dlate = start + per + mid + $skew * 1p
  let dearly = start + 2 * per + mid - $skew * 1p
  alter @vb1[pulse] = [ 0 $&vdd $&dlate $&edge $&edge $&pw $&per2 ]
  alter @vb2[pulse] = [ 0 $&vdd $&dearly $&edge $&edge $&pw $&per2 ]
  tran 1p $&t_stop uic
  let correct = 0
  let want = 1
  let k = 2
  while k < 10
    let t_look = start + (k - 1 + 0.5) * per
    meas tran v_look find v(late) at=$&t_look
    let got = 0
    if v_look > vh
      let got = 1
    end
    if got = want
      let correct = correct + 1
    end
    let want = 1 - want
    let k = k + 1
  end
  meas tran t_late_edge when v(a)=$vhs rise=8
  meas tran t_late_set when v(late)=$v90 rise=last
  meas tran t_early_edge when v(a)=$vhs rise=9
  meas tran t_early_set when v(late)=$v10 fall=last
  let late_ps = (t_late_set - t_late_edge) * 1e12
  let early_ps = (t_early_set - t_early_edge) * 1e12
  echo "correct_of_8_at_$skew = $&correct"
  echo "decision_late_ps_at_$skew = $&late_ps"
  echo "decision_early_ps_at_$skew = $&early_ps"
  destroy all
end
.endc

.end
