* DAC linearity bench
.include circuits/ref_mirror.spice
.include circuits/dac_sink.spice

.param vdd=3.6 vddl=1.8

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

* Code steps 0, 1, 127, 128, 255 at 6 us each
* Each plateau is long because VB settles with about 550 ns after a large code change.
VB0 B0DRIVE 0 PWL(0 0 6u 0 6.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB1 B1DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB2 B2DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB3 B3DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB4 B4DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB5 B5DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB6 B6DRIVE 0 PWL(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd})
VB7 B7DRIVE 0 PWL(0 0 18u 0 18.001u {vdd})
RB0 B0DRIVE B0 1k
RB1 B1DRIVE B1 1k
RB2 B2DRIVE B2 1k
RB3 B3DRIVE B3 1k
RB4 B4DRIVE B4 1k
RB5 B5DRIVE B5 1k
RB6 B6DRIVE B6 1k
RB7 B7DRIVE B7 1k

.control
save vmeter#branch vb vcas vth
tran 2n 30u

* Average the last microsecond of each plateau
meas tran meter0 avg vmeter#branch from=5u to=6u
meas tran meter1 avg vmeter#branch from=11u to=12u
meas tran meter127 avg vmeter#branch from=17u to=18u
meas tran meter128 avg vmeter#branch from=23u to=24u
meas tran meter255 avg vmeter#branch from=29u to=30u
meas tran vbend avg v(vb) from=29u to=30u
meas tran vcasend avg v(vcas) from=29u to=30u
meas tran vthend avg v(vth) from=29u to=30u

* Report the figures
let lsb = (meter0 - meter255)/255
let carry = (meter127 - meter128)/lsb - 1
let fullscale = -meter255*1e6
let ratio = meter128/(128*meter1)
echo "carry_dnl_lsb = $&carry"
echo "fullscale_ua = $&fullscale"
echo "msb_ratio = $&ratio"
echo "vb_v = $&vbend"
echo "vcas_v = $&vcasend"
echo "vth_v = $&vthend"
.endc

.end
