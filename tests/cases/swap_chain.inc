* MODEL PARAMETERS FROM THE BLOCK RUNS
.model chain cedra_chain csa_gm=0.00039117287 csa_sink=7.38274477e-06
+ shaper_vin=1.222841 rd_g1=7.17542483e-06 rd_g2=5.30336362e-06 rd_g3=4.17783264e-05
+ rd_g4=-4.79583702e-05 rd_g5=5.07107161e-05 rd_level=6.2329113 rd_level2=-12.5
+ rd_c=1.22938126e-14 rd_delay=5.20682357e-09
+ rd_charge_x2=1.5e-13 rd_charge_x3=-2e-13 rd_charge_x4=3e-13 rd_charge_x5=-4e-13
+ rd_charge_s2=-1.5e-13 rd_charge_s3=2e-13 rd_charge_s4=-3e-13 rd_charge_s5=4e-13
+ ri_g1=3.50068164e-06 ri_g2=3.56847679e-06 ri_g3=1.35736512e-05 ri_g4=-5.34881713e-06
+ ri_g5=-2.32704875e-05 ri_level=4.36982444 ri_c=3.38345458e-14
