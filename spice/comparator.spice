.subckt comparator vin vss clk in_p in_n q

* clock complement
xclkp clkb clk vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the tail and four reset gates within a nanosecond
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width for a mid-rail trip

* strongarm latch, q side on xn
xtail tail clkb vin vin sg13_lv_pmos w=2u l=0.13u ng=1 ; short for a fast start, no current once the latch has decided
xinp xp in_p tail vin sg13_lv_pmos w=1u l=0.5u ng=1 ; kickback on the 100 kohm inputs grows with gate area, the offset is divided by the amplifier gain
xinn xn in_n tail vin sg13_lv_pmos w=1u l=0.5u ng=1 ; matches xinp
xlatp outp outn xp vin sg13_lv_pmos w=2u l=0.5u ng=1 ; long enough that the input pair sets the offset
xlatn outn outp xn vin sg13_lv_pmos w=2u l=0.5u ng=1 ; matches xlatp
xregp outp outn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long enough that the input pair sets the offset
xregn outn outp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matches xregp

* reset to vss while clk is low
xrstxp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clears the input drains so no decision leaves a memory
xrstxn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xrstxp
xrstop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, the reset phase lasts 250 ns
xrston outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xrstop

* output inverters trip above mid-rail, so the common rise before regeneration sets nothing
xsetinvp setb outn vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; strong pmos raises the trip point
xsetinvn setb outn vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ; weak nmos raises the trip point
xresetinvp resetb outp vin vin sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xsetinvp so both outputs carry one load
xresetinvn resetb outp vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ; matches xsetinvn

* nand latch holds q between strobes
xqp1 q setb vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ; near minimum, drives one gate and a logic input
xqp2 q qb vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ; near minimum
xqn1 q setb qstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair as wide as the pmos
xqn2 qstack qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair as wide as the pmos
xqbp1 qb resetb vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ; mirror of the q gate
xqbp2 qb q vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 ; mirror of the q gate
xqbn1 qb resetb qbstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; mirror of the q gate
xqbn2 qbstack q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; mirror of the q gate

* estimated wire loads, equal on both sides
xwtail tail vss cparasitic c=2f
xwxp xp vss cparasitic c=2f
xwxn xn vss cparasitic c=2f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
xwclkb clkb vss cparasitic c=3f
xwq q vss cparasitic c=3f

.ends comparator
