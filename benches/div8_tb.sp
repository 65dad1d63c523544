div8 testbench: ripple divide-by-8 on a tap-0-like clock at both ends of the input range
* run from the repository root with the kit's .spiceinit: ngspice -b benches/div8_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/tspc.spice
.include build/xschem/tapbuf.spice
.include spice/div8.spice

.param fin=1.8e9 per={1/fin} edge=25p start=50p
.csparam vdd={vdd}
.csparam start={start}
.csparam edge={edge}
.option method=trap

vdd vdd 0 {vdd}

* line-like clock node and tap buffer, as in the flags bench
.subckt node_inv in out vdd vss nf=1
Np out in vdd vdd pmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
Nn out in vss vss nmos_rvt nfin=nf asej='nf*9.18e-16' adej='nf*9.18e-16' psej='nf*5.4e-8+6.8e-8' pdej='nf*5.4e-8+6.8e-8'
cw out vss {cwire}
.ends
vck ck_src 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
rsrc ck_src ck_r 50
xinv1 ck_r ck_mid vdd 0 node_inv nf=2
xinv2 ck_mid ck0 vdd 0 node_inv nf=1
cline ck0 0 0.25f
xtap ck0 tap0 vdd 0 tapbuf

* tap0 carries the rest of its 2 fF, clk_div the comparators and flags
ctap0 tap0 0 1.2f
xdiv tap0 clk_div vdd 0 div8
cdiv clk_div 0 1f

.control
let vh = vdd / 2
set vhs = "$&vh"

* three output periods after the first two, which may start from any state since every run uses uic
foreach freq 1.2e9 1.8e9
  set tag = "1g2"
  if $freq > 1.5e9
    set tag = "1g8"
  end
  let period = 1 / $freq
  let pw = period / 2 - edge
  alter @vck[pulse] = [ 0 $&vdd $&start $&edge $&edge $&pw $&period ]
  let t_stop = start + 48 * period
  tran 1p $&t_stop uic
  meas tran t_first when v(clk_div)=$vhs rise=3
  meas tran t_last when v(clk_div)=$vhs rise=5
  meas tran t_high when v(clk_div)=$vhs fall=1 td=$&t_first
  let ratio = (t_last - t_first) / (2 * period)
  let duty = (t_high - t_first) / (t_last - t_first) * 2 * 100
  echo "div_ratio_$tag = $&ratio"
  echo "div_duty_pct_$tag = $&duty"
  destroy all
end
.endc

.end
