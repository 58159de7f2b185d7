* ${k}: energy over the whole input cycle (rise, then fall, both settled): from VDD, and from the
* switching input's source (its voltage times the current it delivers into the cell)
let ${k}_pin = v(${gin}) * i(VI${k})
meas tran ${k}_ein integ ${k}_pin from=${t1}n to=${t3}n
meas tran ${k}_pdc integ i(VD${k}) from=${t1}n to=${t3}n
