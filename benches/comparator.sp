comparator offset, resolution time and kickback
.param vdd=1.2 cm=0.4

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vin vin 0 {vdd}
vcm cmn 0 {cm}

* 2 mhz clock through a kit buffer, strobes at 250 ns and every 500 ns after
vclk clksrc 0 pulse(0 {vdd} 249n 1n 1n 249n 500n)
xbufclk clk clksrc vin 0 sg13g2_buf_1

* the difference is a dc part for the offset search and a step part for the last run.
* the step stays at 0 for the 0.6 us of each search run.
vdiff mid cmn dc 0
vstep sp mid dc 0 pwl(0 0 550n 0 560n -1m 1050n -1m 1060n 1m 2050n 1m 2060n -1m)

* inputs through the stage-1 output resistance and an estimated node load
rp sp inp 100k
rn cmn inn 100k
xwp inp 0 cparasitic c=50f
xwn inn 0 cparasitic c=50f
xcmp vin 0 clk inp inn q comparator
xload qout q vin 0 sg13g2_buf_1

.control
save v(vin) v(clk) v(q) v(inp) v(inn) v(sp) v(cmn)

* scalars live in the const plot, so every later analysis sees them
let lo = -50m
let hi = 50m
let half = 0
let decided = 0

* q is read at the end of each run, when the latch holds the strobe's decision.
* both ends are tried first, so an offset outside the range prints nothing.
alter vdiff dc = $&lo
tran 0.1n 0.6u
let last = length(time) - 1
let const.half = v(vin)[last] / 2
let const.decided = v(q)[last] lt half
alter vdiff dc = $&hi
tran 0.1n 0.6u
let last = length(time) - 1
let const.decided = decided and v(q)[last] gt half
destroy all

if decided
  repeat 14
    let mid = (lo + hi) / 2
    alter vdiff dc = $&mid
    tran 0.1n 0.6u
    let last = length(time) - 1
    if v(q)[last] gt half
      let const.hi = mid
    else
      let const.lo = mid
    end
    destroy all
  end
  let offset_mv = (lo + hi) / 2 * 1e3
  print offset_mv
else
  echo offset outside +-50 mv
end

* 1 mv either side of the offset: low at 750 ns, high at 1.25 and 1.75 us, low at 2.25 us
let mid = (lo + hi) / 2
alter vdiff dc = $&mid
tran 0.1n 2.4u
meas tran rise_s trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=1.2u > /dev/null
meas tran fall_s trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=2.2u > /dev/null
let resolve_ns = rise_s * 1e9
print resolve_ns
let resolve_ns = fall_s * 1e9
print resolve_ns

* disturbance of the input difference over the third strobe and its reset
let kick = v(inp) - v(inn) - v(sp) + v(cmn)
meas tran kick_max max kick from=1.25u to=1.75u > /dev/null
meas tran kick_min min kick from=1.25u to=1.75u > /dev/null
meas tran kick_end find kick at=1.749u > /dev/null
let kickback_uv = max(abs(kick_max), abs(kick_min)) * 1e6
let kickback_end_uv = abs(kick_end) * 1e6
print kickback_uv kickback_end_uv
.endc

.end
