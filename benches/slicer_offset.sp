slicer offset placeholder
v1 a 0 {vdd}
XM1 a a 0 0 sg13_lv_nmos w=1u l=1u
.control
op
print i(v1)
echo "x = 1"
.endc
.end
