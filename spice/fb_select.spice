.subckt fb_select vin vss cal ref tap fb

* complement of cal
xinvp calb cal vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; drives two gates, speed is no concern
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width for a mid-rail trip

* reference path, closed while cal is high
xrefn ref cal fb vss sg13_lv_nmos w=12u l=0.13u ng=3 ; near 800 ohm at ss_cold with 0.5 v on the switch, shortest l leaks least per siemens
xrefp ref calb fb vin sg13_lv_pmos w=6u l=0.13u ng=2 ; helps at tt and ff, nearly off at 0.5 v when cold

* divider path, closed while cal is low
xtapn tap calb fb vss sg13_lv_nmos w=12u l=0.13u ng=3 ; same as the reference path so both inputs see one resistance
xtapp tap cal fb vin sg13_lv_pmos w=6u l=0.13u ng=2 ; same as the reference path

* estimated wire loads
xwcalb calb vss cparasitic c=3f
xwfb fb vss cparasitic c=5f

.ends fb_select
