* The sense node is the vout pin itself (Kelvin point)
.include ldo_reg.spice
.subckt ldo_top vin vss vout vref atb tm_fb tm_out tm_load
xreg vin vss vout vout vref atb tm_fb tm_out tm_load ldo_reg
.ends ldo_top
