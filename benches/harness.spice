* stimpump under test, with its supplies and references

* VDDH through its package
vsupply vddh_src 0 {vddh}
lsupply vddh_src vddh_pkg 2n
rsupply vddh_pkg vddh 0.5

* VDD and the SoC reference
vcore vdd 0 {vdd}
vrefsrc vref_src 0 1.2
rref vref_src vref 1k

* logic inputs through their drivers' resistance
ren en_src en 200
rrange range_src range 200
ralign align_src align 200

* bias current follows EN, as the SoC switches it
bbias vdd ibias i = {5u/vdd} * min(max(v(en_src), 0), {vdd})

xdut vout vddh vdd 0 en range align vref ibias stimpump
