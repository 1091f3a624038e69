rectifier start from an empty rectified node
.param voc = 2.4
.param ipeak = {2*3.14159265*80*0.2u*voc}

vdd vdd 0 {vdd}
xb vdd 0 pbias nbias bias
xr pega pegb rect peak vdd 0 nbias rectifier

* piezo generator
* It starts at a zero crossing of its open-circuit voltage, as in steady state, so that no
* offset from an empty generator capacitor helps the first cycles.
ipeg pegb pega sin(0 {ipeak} 80 0 0 90)
cpeg pega pegb 0.2u

* lead and pad capacitance
* The piezo floats, and without these its common mode has only junction capacitance,
* which stalls the transient solver.
cla pega 0 10p
clb pegb 0 10p

* rectified node, empty at the start
crect rect 0 0.2u
.ic v(rect)=0 v(pega)=0 v(pegb)=0

* divider stand-in, 6 MOhm
xd1 rect d1 0 rhigh w=0.5u l=460u
xd2 d1 d2 0 rhigh w=0.5u l=460u
xd3 d2 d3 0 rhigh w=0.5u l=460u
xd4 d3 0 0 rhigh w=0.5u l=460u

* sequencer input
xlp sync peak vdd vdd sg13_lv_pmos w=1u l=0.13u
xln sync peak 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 trtol=3
.save v(rect) v(peak) v(pega) v(pegb) v(xr.gatea) v(xr.gateb)
.control
tran 1u 125m 0 2u
meas tran vlow find v(rect) at=125m
let pctlow = 100*vlow/2.4
let n = length(time)
let high = v(peak) gt 0.6
let now = high[1,n-1]
let before = high[0,n-2]
let late = time[1,n-1] ge 100m
let rising = (now gt before)*late
let edgeslow = mean(rising)*length(rising)
set pctlow = $&pctlow
set edgeslow = $&edgeslow

* diode edges in the last three half-cycles
let gate_a = v(xr.gatea)
let gate_b = v(xr.gateb)
let rail = v(rect)
let first_window = 105.725m
let windows = 3
.endc
.include benches/turn_ons.ctl
.control
* The body diodes charge the empty rect up to the first crest at 3.1 ms, before the
* comparators run, so the forward voltage is taken from 5 ms on.
let term_a = v(pega)
let term_b = v(pegb)
let fwd_from = 5m
let fwd_to = 125m
.endc
.include benches/forward_off.ctl
.control
set onsmaxlow = $&turn_ons_max
set onsminlow = $&turn_ons_min
set fwdlow = $&fwd_off_max_v

alterparam voc = 3.3
reset
tran 1u 125m 0 2u
meas tran vhigh find v(rect) at=125m
let pcthigh = 100*vhigh/3.3
let n = length(time)
let high = v(peak) gt 0.6
let now = high[1,n-1]
let before = high[0,n-2]
let late = time[1,n-1] ge 100m
let rising = (now gt before)*late
let edgeshigh = mean(rising)*length(rising)
let gate_a = v(xr.gatea)
let gate_b = v(xr.gateb)
let rail = v(rect)
let first_window = 105.725m
let windows = 3
.endc
.include benches/turn_ons.ctl
.control
let term_a = v(pega)
let term_b = v(pegb)
let fwd_from = 5m
let fwd_to = 125m
.endc
.include benches/forward_off.ctl
.control

let pct = $pctlow
if pcthigh < pct
  let pct = pcthigh
end
let edges = $edgeslow
if edgeshigh < edges
  let edges = edgeshigh
end
if $onsmaxlow > turn_ons_max
  let turn_ons_max = $onsmaxlow
end
if $onsminlow < turn_ons_min
  let turn_ons_min = $onsminlow
end
let fwd_high = fwd_off_max_v
unlet fwd_off_max_v
let fwd_off_max_v = max($fwdlow, fwd_high)
echo "peak_pct = $&pct"
echo "peak_edges = $&edges"
echo "turn_ons_max = $&turn_ons_max"
echo "turn_ons_min = $&turn_ons_min"
echo "fwd_off_max_v = $&fwd_off_max_v"
.endc
.end
