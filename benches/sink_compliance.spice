* Sink compliance and the dump switch in the hold
.include circuits/ref_mirror.spice
.include circuits/dac_sink.spice

.param vdd=3.0 vddl=1.6
.csparam vdd={vdd}

* Supply and reference current
vsupply vdd 0 {vdd}
ireference vdd iref 7.843u
rreference vdd iref 100meg

* Devices under test at full scale, steered into N
xref vdd 0 iref vb vcas vth ref_mirror
xdac vdd 0 n vb vcas code code code code code code code code den steer dac_sink
vmeter n 0 1.2
vcode code_drive 0 {vdd}
rcode code_drive code 1k
vden den_drive 0 {vdd}
rden den_drive den 1k
vsteer steer_drive 0 {vdd}
rsteer steer_drive steer 1k

.control
set num_threads=1

* Sweep N down until full scale falls by 1%
dc vmeter 1.5 0.3 -0.01
if length(i(vmeter)) ne 121
  echo "error: the sweep of N stopped early"
  quit 1
end
let sink = -i(vmeter)
let top = sink[0]
let knee = 1.5
let index = 0
while index < length(sink)
  if sink[index] > 0.99 * top
    let knee = v(n)[index]
  end
  let index = index + 1
end
let fullscale = top * 1e6
echo "fullscale_ua = $&fullscale"
echo "compliance_v = $&knee"

* Read the switch drop and the tail with N at 1.2 V
* The probes take the extracted sink's flattened names, as the sink's configuration simulates it.
alter vmeter dc = 1.2
op
if length(v(n)) ne 1
  echo "error: no operating point with N at 1.2 V"
  quit 1
end
let drop = (v(n) - v(xdac.xbit7_drain)) * 1e3
let tail = v(xdac.xbit7_tail)
echo "switch_drop_mv = $&drop"
echo "tail_v = $&tail"

* Hold N at VDD with the sink in its dump
alter vmeter dc = $&vdd
alter vsteer dc = 0
op
if length(v(n)) ne 1
  echo "error: no operating point in the hold"
  quit 1
end
let hold_drain = v(xdac.xbit7_drain)
let hold_vgs = v(xdac.xbit7_seld) - v(xdac.xbit7_drain)
echo "hold_cascode_drain_v = $&hold_drain"
echo "hold_switch_vgs_v = $&hold_vgs"
.endc
.end
