* The sense node is the vout pin itself (Kelvin point)
.include ldo_reg.spice
.subckt ldo_top vin vss vss_load vout vref atb tm_fb tm_out tm_load
xreg vin vss vss_load vout vout vref atb tm_fb tm_out tm_load ldo_reg
.ends ldo_top
