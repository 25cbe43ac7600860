* Model cards of a native device with a hole between 4 um and 10 um at L = 0.5 um
.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
Msky130_fd_pr__nfet_03v3_nvt  d g s b native_model l = {l} w = {w}
.model native_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 1E-6
+ wmax = 4E-6 version = 4.5
.model native_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 6E-7 wmin = 1E-5
+ wmax = 1.01E-4 version = 4.5
.ends sky130_fd_pr__nfet_03v3_nvt
