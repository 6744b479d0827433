* SkyWater sky130 parasitic diode cards (Apache-2.0), one expression broken in each
.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}


.model diodeint d 
+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sw_pw_dnw_cj*1e-12*}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*
*DIODE IV PARAMETERS
*
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = {900*1e-12}
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0

.ends sky130_fd_pr__model__parasitic__diode_pw2dn

.subckt  sky130_fd_pr__model__parasitic__diode_ps2dn a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_ps2dn a c sky130_fd_pr__model__parasitic__diode_ps2dn_diode area = {area} pj = {perim}


.model sky130_fd_pr__model__parasitic__diode_ps2dn_diode d 

+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sqrt(sw_dnw_sub_cj)*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*
*DIODE IV PARAMETERS
*
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ rs = {900*1e-12}
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 1.0
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0

.ends sky130_fd_pr__model__parasitic__diode_ps2dn

.subckt  sky130_fd_pr__model__parasitic__diode_pd2nw a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_pd2nw a c diodeint area = {area} pj = {perim}


.model diodeint d 
+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sw_nw_pw_cap*1e-12}
+ mj = 0.4509
+ pb = 0.5348
+ cjsw = {5.822e-010*1e-6*sw_func_nw_pw_cj}
+ mjsw = 0.2433
+ php = 0.5348
+ cta = 0.00165
+ ctp = 0.0008
+ tpb = 0.0022563
+ tphp = 0.00165
*
*DIODE IV PARAMETERS
*
+ js = 4.21e-018
+ jsw = 4.94e-018
+ n = 1.0791
+ rs = {900*1e-12}
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.848/sw_func_nw_pw_cj}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 5.2
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0

.ends sky130_fd_pr__model__parasitic__diode_pd2nw
