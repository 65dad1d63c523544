cp testbench: pump currents over the window, the run gate, step per cycle, replica start-up and preset settling
* Run from the repository root with a .spiceinit that loads the kit's BSIM-CMG OSDI model:
* ngspice -b benches/cp_tb.sp. benches/cp_corners.py runs it at the other corners and temperatures.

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
* run: high for the sweeps and the later runs, one 0.5 ns pulse in the gate run. It comes
* straight from the sources with 20 ps edges, because cold a driver pair on it stopped the
* leakage sweep at tt -40 C.
erun run_static 0 vdd 0 1
vrun run run_static pwl(0 0 300p 0 '300p+tedge' 'vdd' 800p 'vdd' '800p+tedge' 0)
* preset: fast level at 20 ns, slow level at 1020 ns
vpre1 pre1_src 0 pwl(0 0 1020n 0 '1020n+tedge' 'vdd' 2020n 'vdd' '2020n+tedge' 0)
vpre0 pre0_src 0 pwl(0 0 20n 0 '20n+tedge' 'vdd' 2020n 'vdd' '2020n+tedge' 0)
xdrive_late late_src late vdd vss drive
xdrive_en en_src en vdd vss drive
xdrive_pre1 pre1_src pre1 vdd vss drive
xdrive_pre0 pre0_src pre0 vdd vss drive
* Cold ss and ff find no operating point without the shunt, the raised iteration limits and the
* guesses on the preset drivers. The sweeps add the shunt's current on vctrl (at most 0.6 pA)
* back to every current. The late and en drivers get no guess, because the sweeps below drive
* them both ways and a wrong guess stops the first point.
.option rshunt=1e12 itl1=2000 itl2=2000
.nodeset v(xdrive_pre1.mid)={vdd} v(pre1)=0 v(xdrive_pre0.mid)={vdd} v(pre0)=0

* the real bias cell: ladder, vn and vp as in the core
xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias
xcp late run en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp

* vctrl is forced through rforce for the DC part and left free for the step run.
* The ladder puts vpm at exactly 0.61 vdd.
vforce force 0 0.427
rforce force vctrl 1
.ic v(vctrl)='0.61*vdd'

.control
set width=200
set shunt = 1e12

* ladder, kept in variables since vectors stay with their plot
op
let level = v(vlo) + 0.01
set level_lo = "$&level"
let level = v(vhi) - 0.01
set level_hi = "$&level"
set level_mid = "$&v(vpm)"
let level = v(vpf) - 0.001
set fast_in = "$&level"
let level = v(vps) + 0.001
set slow_in = "$&level"
set level_slow = "$&v(vps)"
echo "vlo = $&v(vlo)"
echo "vpm = $&v(vpm)"
echo "vhi = $&v(vhi)"

* Pump currents at nine levels evenly spaced from vhi-10 mV down to vlo+10 mV. The ladder is
* symmetric, so the middle level is vpm, where Icp sets the loop step. Up and down are taken
* positive, and leak is the current into vctrl with the pump disabled. idle_up and idle_dn are
* the current into vctrl with the pump enabled but run low, late high and low.
* We sweep in half steps rather than solve each level alone, because at -40 C the low levels
* find no operating point without a close one before them. The sweep stops a quarter step past
* its last level, so that rounding can neither drop it nor add one more.
let level = (v(vhi) - v(vlo) - 0.02)/16
set level_step = "$&level"
let level = v(vlo) + 0.01 - level/2
set level_stop = "$&level"
foreach state 1 2 3 4 5
  alter elate gain = 0
  alter een gain = 1
  set figure = icp_dn_na_
  set sign = -1
  if $state = 1
    alter elate gain = 1
    set figure = icp_up_na_
    set sign = 1
  end
  if $state = 3
    alter een gain = 0
    set figure = leak_na_
    set sign = 1
  end
  if $state = 4
    alter erun gain = 0
    alter elate gain = 1
    set figure = idle_up_na_
    set sign = 1
  end
  if $state = 5
    alter erun gain = 0
    set figure = idle_dn_na_
    set sign = 1
  end
  dc vforce $level_hi $level_stop -$level_step
  let points = length(i(vforce))
  if points <> 17
    echo "error: $&points points in the sweep for $figure"
  end
  set count = 0
  while $count < 9
    let index = 16 - 2*$count
    let current = $sign*(i(vforce)[index] + v(vctrl)[index]/$shunt)*1e9
    echo "$figure$count = $&current"
    if $state = 1
      let level = v(vctrl)[index]
      echo "vctrl_$count = $&level"
    end
    let next = $count + 1
    set count = "$&next"
  end
end

* One run pulse (0.5 ns) at vpm, late high and then low, with vctrl held through rforce so that
* the charge is the integral of i(vforce). late stays static until its first edge at 2 periods.
* Half the sum of the two charges is what the switching injects, half the difference is Icp's.
alter erun gain = 0
alter een gain = 1
alter vforce dc = $level_mid
foreach state 1 0
  alter elate gain = $state
  tran 1p 1.3n
  meas tran charge integ i(vforce) from=100p to=1.3n
  let charge_ac = charge*1e18
  if $state = 1
    echo "run_charge_up_ac = $&charge_ac"
  else
    echo "run_charge_dn_ac = $&charge_ac"
  end
end
alter erun gain = 1
alter vrun pwl = [ 0 0 1u 0 ]

* Replica start-up: every node from 0 V but vctrl, held at vpm. The loop bench starts its
* runs this way, so the replica must settle well inside its preset.
alter een gain = 1
alter elate gain = 1
alter vforce dc = $level_mid
tran 5p 60n 0 5p uic
let replica_error = abs(v(xcp.rep) - v(vctrl))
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
