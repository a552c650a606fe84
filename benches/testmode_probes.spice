* R_pre,path (XR41 to XR50 with S_pre) and C_int (XC1) on the INP side of ct_integrator instance xct
let r_pre_path = abs((v(y1n) - v(xct.sump)) / @r.xct.xr41.rbody[i])
let c_int = @c.xct.xc1.c1[capacitance]
echo "r_pre_path = $&r_pre_path"
echo "c_int = $&c_int"
