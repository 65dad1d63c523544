cp testbench: pump currents over the window, step per cycle, replica start-up and preset settling
* run from /work/main with the kit's .spiceinit: ngspice -b benches/cp_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/cp.spice
.include build/xschem/bias.spice

* Trap is damped (xmu) because with 100 ps steps in the preset run it stops at the logic
* edges with a timestep too small inside the input drivers.
.option method=trap xmu=0.3

.param freq=1.5e9 period='1/freq' tedge=20p

vsupply vdd 0 'vdd'
vground vss 0 0

* logic sources through inverter pairs
.subckt drive in out vdd vss
nip mid in vdd vdd pmos_rvt nfin=2
nin mid in vss vss nmos_rvt nfin=2
nop out mid vdd vdd pmos_rvt nfin=2
non out mid vss vss nmos_rvt nfin=2
cmid mid vss 'cwire*cscale'
cout out vss 'cwire*cscale'
.ends

* Each input is a static level (a VCVS on vdd, switched by alter) plus a waveform.
* late: 4 cycles up, 4 down, then one decision a cycle
elate late_static 0 vdd 0 0
vlate late_src late_static pwl(0 0 '2*period' 0 '2*period+tedge' 'vdd'
+ '6*period' 'vdd' '6*period+tedge' 0
+ '10*period' 0 '10*period+tedge' 'vdd' '11*period' 'vdd' '11*period+tedge' 0
+ '12*period' 0 '12*period+tedge' 'vdd' '13*period' 'vdd' '13*period+tedge' 0
+ '14*period' 0 '14*period+tedge' 'vdd' '15*period' 'vdd' '15*period+tedge' 0
+ '16*period' 0 '16*period+tedge' 'vdd' '17*period' 'vdd' '17*period+tedge' 0)
een en_src 0 vdd 0 1
* preset: fast level at 20 ns, slow level at 1020 ns
vpre1 pre1_src 0 pwl(0 0 1020n 0 '1020n+tedge' 'vdd' 2020n 'vdd' '2020n+tedge' 0)
vpre0 pre0_src 0 pwl(0 0 20n 0 '20n+tedge' 'vdd' 2020n 'vdd' '2020n+tedge' 0)
xdrive_late late_src late vdd vss drive
xdrive_en en_src en vdd vss drive
xdrive_pre1 pre1_src pre1 vdd vss drive
xdrive_pre0 pre0_src pre0 vdd vss drive
* Cold ss and ff find no operating point without the shunt and these guesses. The shunt
* adds 0.3 pA on vctrl, 0.1 % of Icp at vlo in cold ss.
.option rshunt=1e12
.nodeset v(xdrive_late.mid)={vdd} v(late)=0 v(xdrive_en.mid)=0 v(en)={vdd}
.nodeset v(xdrive_pre1.mid)={vdd} v(pre1)=0 v(xdrive_pre0.mid)={vdd} v(pre0)=0

* the real bias cell: ladder, vn and vp as in the core
xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias
xcp late en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp

* vctrl is forced through rforce for the DC part and left free for the step run.
* The ladder puts vpm at exactly 0.61 vdd.
vforce force 0 0.427
rforce force vctrl 1
.ic v(vctrl)='0.61*vdd'

.control
set width=200

* ladder, kept in variables since vectors stay with their plot
op
let level = v(vlo) + 0.01
set level_lo = "$&level"
set level_mid = "$&v(vpm)"
let level = v(vhi) - 0.01
set level_hi = "$&level"
let level = v(vpf) - 0.001
set fast_in = "$&level"
let level = v(vps) + 0.001
set slow_in = "$&level"
set level_slow = "$&v(vps)"
echo "vlo = $&v(vlo)"
echo "vpm = $&v(vpm)"
echo "vhi = $&v(vhi)"

* pump currents and leakage at vlo+10 mV, vpm and vhi-10 mV
set worst_leak = 0
set worst_mismatch = 0
set count = 0
foreach level_value $level_lo $level_mid $level_hi
  if $count = 0
    set name = lo
  end
  if $count = 1
    set name = mid
  end
  if $count = 2
    set name = hi
  end
  alter vforce dc = $level_value
  alter elate gain = 1
  alter een gain = 1
  op
  let up = i(vforce)*1e9
  set up_value = "$&up"
  alter elate gain = 0
  op
  let down = -i(vforce)*1e9
  set down_value = "$&down"
  alter een gain = 0
  op
  let leak_current = -i(vforce)*1e9
  set leak_value = "$&leak_current"
  let up = $up_value
  let down = $down_value
  let mismatch = (up - down)/(up + down)*200
  let leak = abs($leak_value)/(up + down)*200
  echo "vctrl_$name = $level_value"
  echo "icp_up_na_$name = $up_value"
  echo "icp_dn_na_$name = $down_value"
  echo "mismatch_pct_$name = $&mismatch"
  echo "leak_na_$name = $leak_value"
  echo "leak_pct_$name = $&leak"
  if abs(mismatch) > $worst_mismatch
    let worst = abs(mismatch)
    set worst_mismatch = "$&worst"
  end
  if leak > $worst_leak
    set worst_leak = "$&leak"
  end
  let next = $count + 1
  set count = "$&next"
end
echo "mismatch_pct = $worst_mismatch"
echo "leak_pct = $worst_leak"

* Replica start-up: every node from 0 V but vctrl, held at vpm. The loop bench starts its
* runs this way, so the replica must settle well inside its preset.
alter een gain = 1
alter elate gain = 1
alter vforce dc = $level_mid
tran 5p 60n 0 5p uic
let replica_error = v(xcp.rep) - v(vctrl)
meas tran replica_settle when replica_error=2m fall=last
let replica_settle_ns = replica_settle*1e9
echo "replica_settle_ns = $&replica_settle_ns"

* step per cycle at vpm and 1.5 GHz, sampled just before each late edge
alter rforce = 1e15
alter elate gain = 0
tran 1p 12.1n 0 1p
meas tran v_up_start find v(vctrl) at=1.3333333n
meas tran v_up_end find v(vctrl) at=4n
meas tran v_dn_end find v(vctrl) at=6.6666667n
meas tran v_alt_end find v(vctrl) at=12n
let dv_up_uv = (v_up_end - v_up_start)/4*1e6
let dv_dn_uv = (v_up_end - v_dn_end)/4*1e6
let drift_alt_uv = (v_alt_end - v_dn_end)/8*1e6
echo "dv_up_uv = $&dv_up_uv"
echo "dv_dn_uv = $&dv_dn_uv"
echo "drift_alt_uv = $&drift_alt_uv"

* preset settling from the fast level to the slow level through the ladder
alter vlate pwl = [ 0 0 1u 0 ]
tran 100p 2010n 0 100p
meas tran v_fast find v(vctrl) at=1019n
meas tran v_slow find v(vctrl) at=2009n
meas tran t_fast_in when v(vctrl)=$fast_in rise=1
meas tran t_slow_in when v(vctrl)=$slow_in fall=1
let preset_settle_ns = (t_slow_in - 1020e-9)*1e9
let preset_fast_settle_ns = (t_fast_in - 20e-9)*1e9
let preset_error_mv = (v_slow - $level_slow)*1e3
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_fast_settle_ns = $&preset_fast_settle_ns"
echo "preset_error_mv = $&preset_error_mv"
rusage totcputime
.endc
.end
