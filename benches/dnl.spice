* DAC linearity bench
.include circuits/ref_mirror.spice
.include circuits/dac_sink.spice

.param vdd=3.6 vddl=1.8
.csparam vdd={vdd}

* Supply and reference current
VDD VDD 0 {vdd}
IREF VDD IREF 7.843u
RIREF VDD IREF 100Meg

* Devices under test
XREF VDD 0 IREF VB VCAS VTH ref_mirror
XDAC VDD 0 N VB VCAS B0 B1 B2 B3 B4 B5 B6 B7 DEN STEER dac_sink

* Meter source holding N
VMETER N 0 1.2

* Enable and steering held high
VDEN DENDRIVE 0 {vdd}
RDEN DENDRIVE DEN 1k
VSTEER STEERDRIVE 0 {vdd}
RSTEER STEERDRIVE STEER 1k

* Code bits, set by the control block
VB0 B0DRIVE 0 0
VB1 B1DRIVE 0 0
VB2 B2DRIVE 0 0
VB3 B3DRIVE 0 0
VB4 B4DRIVE 0 0
VB5 B5DRIVE 0 0
VB6 B6DRIVE 0 0
VB7 B7DRIVE 0 0
RB0 B0DRIVE B0 1k
RB1 B1DRIVE B1 1k
RB2 B2DRIVE B2 1k
RB3 B3DRIVE B3 1k
RB4 B4DRIVE B4 1k
RB5 B5DRIVE B5 1k
RB6 B6DRIVE B6 1k
RB7 B7DRIVE B7 1k

.control
let top = vdd
let meter = vector(5)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 127
let codes[3] = 128
let codes[4] = 255

* Take one operating point a code
let index = 0
while index < 5
  let code = codes[index]
  let bit = 0
  while bit < 8
    let level = top * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  if length(i(vmeter)) ne 1
    echo "error: no operating point at code $&code"
    quit 1
  end
  let current = i(vmeter)
  let meter[index] = current
  echo "code $&code: $&current A"
  let vbend = v(vb)
  let vcasend = v(vcas)
  let vthend = v(vth)
  let index = index + 1
end

* Report the figures
let lsb = (meter[0] - meter[4])/255
let carry = (meter[2] - meter[3])/lsb - 1
let fullscale = -meter[4]*1e6
let ratio = meter[3]/(128*meter[1])
echo "carry_dnl_lsb = $&carry"
echo "fullscale_ua = $&fullscale"
echo "msb_ratio = $&ratio"
echo "vb_v = $&vbend"
echo "vcas_v = $&vcasend"
echo "vth_v = $&vthend"
.endc

.end
