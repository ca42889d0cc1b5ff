* Static supplies
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
