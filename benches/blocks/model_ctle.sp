ermin_ctle for the model: data CTLE response and receiver input admittance from the pads
* Run: python3 benches/spice.py CORNER benches/blocks/model_ctle.sp ermin_bias ermin_term ermin_ctle
* The pad capacitors stand for the channel's own, so the receiver's admittance is taken without them.

.param sampler_input=1.5f

Vsup vdd 0 {vdd}
Vsupb vddb 0 {vdd}
Ven en 0 {vdd}
Vsp srcp 0 dc 0.2 ac 0.5
Vsn srcn 0 dc 0.2 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 200f
Cpadn padn 0 200f

xbias en ib ib1 ib2 vddb 0 ermin_bias
xterm padp padn en vdd 0 ermin_term
xctle padp padn outp outn ib en 0 vdd 0 ermin_ctle
* four sampler inputs and the wire of the sampler input net
Cloadp outp 0 {4*sampler_input + 0.15f*wire_scale}
Cloadn outn 0 {4*sampler_input + 0.15f*wire_scale}
* other bias outputs
Rib1 vddb ib1 5k
Rib2 vddb ib2 5k

.control
ac dec 20 10meg 40g
let frequency = real(frequency)
let pad = v(padp) - v(padn)
let out = v(outp) - v(outn)
let source = -i(Vsp)
let pad_real = real(pad)
let pad_imag = imag(pad)
let out_real = real(out)
let out_imag = imag(out)
let padp_real = real(v(padp))
let padp_imag = imag(v(padp))
let source_real = real(source)
let source_imag = imag(source)
set wr_singlescale
set wr_vecnames
wrdata model_ctle.txt pad_real pad_imag out_real out_imag padp_real padp_imag source_real source_imag
.endc
.end
