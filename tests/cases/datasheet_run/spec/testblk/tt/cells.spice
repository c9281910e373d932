* The cells of bench testblk
* ldo_test
.subckt ldo_test vin vss
.ends
