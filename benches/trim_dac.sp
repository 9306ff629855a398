trim_dac difference current over the 32 codes, load nodes held where the regulating amplifier puts them and at 0.2 v
.param vdd=1.2 vload=0.4

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vin vin 0 {vdd}

* nb from 5 ua in a unit nmos
inb vin nb 5u
xnb nb nb 0 0 sg13_lv_nmos w=1u l=2u ng=1

* trim bits through kit buffers
vbit0 bitsource0 0 0
rbit0 bitsource0 bitin0 1k
xbuf0 t0 bitin0 vin 0 sg13g2_buf_1
vbit1 bitsource1 0 0
rbit1 bitsource1 bitin1 1k
xbuf1 t1 bitin1 vin 0 sg13g2_buf_1
vbit2 bitsource2 0 0
rbit2 bitsource2 bitin2 1k
xbuf2 t2 bitin2 vin 0 sg13g2_buf_1
vbit3 bitsource3 0 0
rbit3 bitsource3 bitin3 1k
xbuf3 t3 bitin3 vin 0 sg13g2_buf_1
vbit4 bitsource4 0 0
rbit4 bitsource4 bitin4 1k
xbuf4 t4 bitin4 vin 0 sg13g2_buf_1

vmir mir 0 {vload}
vout1 out1 0 {vload}
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 0 trim_dac

* amplifier copy at mid-scale, both inputs on the reference, for the load-node voltages
vref ref_source 0 0.5
rref ref_source ref 10k
rfb ref_source fb 10.3k
ven en_source 0 {vdd}
ren en_source en 1k
xbuf_en en_b en vin 0 sg13g2_buf_1
xbias vin 0 en_b ref pb_copy nb_copy ok_copy bias
xcore vin 0 pb_copy ref fb out1_copy mir_copy tail well_ref well_fb vin ea_core
xdac_copy vin 0 nb_copy 0 0 0 0 vin mir_copy out1_copy 0 trim_dac
xcmp vin 0 0 out1_copy mir_copy cmp comparator
xstage2 vin 0 pb_copy out1_copy out2_copy 0 mir_copy ea_stage2

.control
* a shunt of 1e12 ohm at every node lets the operating point converge with the extracted core, whose
* resistor segments and dummies leave the gmin steps singular
option rshunt=1e12
save i(vmir) i(vout1) v(vin) v(mir_copy) v(out1_copy)
op
let high = v(vin)
set high = "$&high"
let mir_load = v(mir_copy)
let out1_load = v(out1_copy)
let mir_load_mv = mir_load * 1000
let out1_load_mv = out1_load * 1000
print mir_load_mv out1_load_mv
alter vmir dc = $&mir_load
alter vout1 dc = $&out1_load

foreach pass 1 2
  if $pass = 2
    alter vmir dc = 0.2
    alter vout1 dc = 0.2
  end

  * difference current in na, mir side minus out1 side
  * the list holds it offset by 10000 na, since compose reads a leading minus as a subtraction
  set values = ( )
  set code = 0
  repeat 32
    let bit = floor($code / 1) - 2 * floor($code / 2)
    let level = bit * $high
    alter vbit0 dc = $&level
    let bit = floor($code / 2) - 2 * floor($code / 4)
    let level = bit * $high
    alter vbit1 dc = $&level
    let bit = floor($code / 4) - 2 * floor($code / 8)
    let level = bit * $high
    alter vbit2 dc = $&level
    let bit = floor($code / 8) - 2 * floor($code / 16)
    let level = bit * $high
    alter vbit3 dc = $&level
    let bit = floor($code / 16) - 2 * floor($code / 32)
    let level = bit * $high
    alter vbit4 dc = $&level
    op
    let difference = 1e9 * (i(vout1) - i(vmir)) + 1e4
    set values = ( $values $&difference )
    let next = $code + 1
    set code = "$&next"
  end

  compose idiff values $values
  let idiff = idiff - 1e4
  let unit = (idiff[31] - idiff[0]) / 62
  let steps = idiff[1,31] - idiff[0,30]
  let dnl = vecmax(abs(steps / (2 * unit) - 1))
  if $pass = 1
    let unit_na = unit
    let dnl_lsb = dnl
    let idiff_min_na = idiff[0]
    let idiff_max_na = idiff[31]
    print unit_na dnl_lsb idiff_min_na idiff_max_na
  else
    let unit_na_200mv = unit
    let dnl_lsb_200mv = dnl
    let idiff_min_na_200mv = idiff[0]
    let idiff_max_na_200mv = idiff[31]
    print unit_na_200mv dnl_lsb_200mv idiff_min_na_200mv idiff_max_na_200mv
  end
end
.endc

.end
