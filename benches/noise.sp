Forvel noise: output and input-referred noise against Vb
* ------------------------------------------------------------------------
* noise.sp   output and input-referred noise against Vb
* ------------------------------------------------------------------------

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
.include path_fixture.inc

*----------------------------------------------------------------
* Force
*----------------------------------------------------------------
vsig   sig  0  dc 0 ac 1
vtsig  tsig 0  0
vvb    vbs  0  0

* A lone 10 kOhm rppd, to show that the kit's poly resistors make noise.
vrbias rtop 0   dc {vdd/2} ac 1
xrcheck rtop rnode vss rppd w=1u l=38.2u b=0
crcheck rnode 0 1f

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
* Noise from 100 kHz to 10 MHz, the band of the oscillator loop, at eleven
* Vb settings. noise_N.dat holds the densities for the datasheet.
.control
noise v(rnode) vrbias dec 10 1meg 1meg
setplot noise1
let rppd_density_nv = onoise_spectrum*1e9
set rppd_value = "$&rppd_density_nv"
destroy all

op
let supply = v(vdd)
set vdd_value = "$&supply"
destroy all

let step = 0
while step < 11
  let vb_now = 0.55 + step*($vdd_value - 0.55)/10
  if step = 0
    let vb_now = 0
  end
  alter vvb dc = $&vb_now
  op
  let g1_error = v(xdut.xcore.g1) - v(xdut.vref)
  let g2_error = v(xdut.xcore.g2) - v(xdut.vref)
  let op_good = abs(g1_error) <= 0.05 & abs(g2_error) <= 0.05
  if op_good = 0
    echo "false operating point at vb $&vb_now V: g1 - vref $&g1_error V, g2 - vref $&g2_error V"
    quit 1
  end
  destroy
  noise v(out) vsig dec 10 100k 10meg
  setplot noise1
  let density_out = onoise_spectrum
  let density_in  = inoise_spectrum
  set index = "$&step"
  set file = noise_{$index}.dat
  wrdata $file density_out density_in
  setplot noise2
  let out_uv = onoise_total*1e6
  let in_uv  = inoise_total*1e6
  echo "vb $&vb_now V: output noise $&out_uv uV rms, input-referred $&in_uv uV rms, 0.1 to 10 MHz"
  if step = 0
    set gain1_out = "$&out_uv"
  end
  if step = 10
    set max_gain_out = "$&out_uv"
    set max_gain_in  = "$&in_uv"
  end
  destroy all
  let step = step + 1
end
let rppd_density_nv = $rppd_value
let out_noise_gain1_uv = $gain1_out
let out_noise_max_gain_uv = $max_gain_out
let in_noise_max_gain_uv = $max_gain_in
print rppd_density_nv out_noise_gain1_uv out_noise_max_gain_uv in_noise_max_gain_uv
.endc

.end
