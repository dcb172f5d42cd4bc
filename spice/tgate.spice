* CMOS transmission gate
.subckt tgate a b en enb vdd vss wn=2u wp=4u l=0.13u ngn=1 ngp=1
xn a en b vss sg13_lv_nmos w={wn} l={l} ng={ngn}
xp a enb b vdd sg13_lv_pmos w={wp} l={l} ng={ngp}
.ends tgate
