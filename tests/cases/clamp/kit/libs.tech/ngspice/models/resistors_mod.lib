.subckt ptap1 1 2
.param R=262.8 w=0.78e-6 l=0.78e-6
R1 1 2 R=R
.ends ptap1

.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0
+postsim=0
+kappa=1.85
+ps=0.18e-6
+weff=w-0.04e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+lhead=0.86e-6
+rzspec=0
+rqrc=4.5e-6
+rz=rzspec/w-(postsim>0)*rqrc/w

NR1 1 bn 2 dt rmod_rhigh L=leff W=weff m=m
+trise=trise
+sw_et=sw_et
+nsmm_rsh=1 ; number of standard deviations for rsh

.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+ecrit=1000
+xw=-0.04
+rc=rz
+tc1=1000e-6
+tc2=0
+tc1rc=1000e-6
+tc2rc=0

.ends rhigh
