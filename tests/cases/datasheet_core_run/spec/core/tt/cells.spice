* The cells of bench core
* ldo_core, extracted by Magic
.subckt ldo_core vsense vss vref vfb tail dref dfb
.ends
* ldo_ea
.subckt ldo_ea vin vss ibn tail dref dfb ea_out
.ends
