trim_dac difference current over the 32 codes, load nodes held at vload and at 0.2 v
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
xdac vin 0 nb t0 t1 t2 t3 t4 mir out1 trim_dac

.control
save i(vmir) i(vout1) v(vin)
op
let high = v(vin)
set high = "$&high"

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
