* SUPPLY, REFERENCE AND TESTER
vvin vin_src 0 {vdd}
rvin vin_src vin 0.05
vvref vref_src 0 {vref}
rref vref_src vref {rref}
rtester atb 0 {rtester}
