* Test case: the form of an npn13G2 model card, with made-up numbers

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+Ny=1 le=0.96e-6 we=0.12e-6
+El=le*1e6
+selft=1

Qnpn13G2 c b e s1 t npn13G2_test dtemp=dtemp m=1

.model npn13G2_test npn
+ level = 9
+ cth = '1.60E-12*(Nx*0.25)**0.95'
+ rth = '1*selft*2.00E+03*(4/Nx)**0.5'
+ ea = 1.056

Rt t 0 R = 1e9
.ends npn13G2
