* row select gate

.subckt rowsel a b sel selb vdd vss
* nmos carries the current at 0.45 V; 26 um keeps the pixel and blind
* resistances within 20 Ohm of each other at ss_cold, where 20 um gave 32 Ohm
mn a sel b vss sg13_lv_nmos w=26u l=0.13u ng=13
* pmos helps above mid-rail only
mp a selb b vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends rowsel
