* supplies through 0.5 ohm
vvcc vcc_source 0 {vdd}
rvcc vcc_source vcc 0.5
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.5
