pump charge against a moving vctrl
.include HEADER
.include CELLS
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3
+ ib_c2cfb ib_qdet vdd vss bias
xload0 ib_mmd1 ib_mmd1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload1 ib_mmd2 ib_mmd2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload2 ib_mmd3 ib_mmd3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload3 ib_ret ib_ret vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload4 ib_c2c0 ib_c2c0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload5 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload6 ib_c2c2 ib_c2c2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload7 ib_c2c3 ib_c2c3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload8 ib_c2cfb ib_c2cfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload9 ib_qdet ib_qdet vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xvload ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xpfd ref fb hold slip_clr up upb dn dnb slip vdd vss pfd
xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vclr slip_clr 0 0
vhold_src hold 0 0
* the bench sources move vctrl by a sum of small tones and take the pump's charge
vpin vctrl tone0 0
vtone0 tone0 tone1 sin(0 0.004 5e+06 0)
vtone1 tone1 tone2 sin(0 0.004 1e+07 0)
vtone2 tone2 tone3 sin(0 0.004 1.5e+07 0)
vtone3 tone3 tone4 sin(0 0.004 2e+07 0)
vbase tone4 0 0.9
vref ref_src 0 pwl(0.000p 0.0 1950.000p 0.0 2050.000p {vdd} 3950.000p {vdd} 4050.000p 0.0 5950.000p 0.0 6050.000p {vdd} 7950.000p {vdd} 8050.000p 0.0 9950.000p 0.0 10050.000p {vdd} 11950.000p {vdd} 12050.000p 0.0 13950.000p 0.0 14050.000p {vdd} 15950.000p {vdd} 16050.000p 0.0 17950.000p 0.0 18050.000p {vdd} 19950.000p {vdd} 20050.000p 0.0 21950.000p 0.0 22050.000p {vdd} 23950.000p {vdd} 24050.000p 0.0 25950.000p 0.0 26050.000p {vdd} 27950.000p {vdd} 28050.000p 0.0 29950.000p 0.0 30050.000p {vdd} 31950.000p {vdd} 32050.000p 0.0 33950.000p 0.0 34050.000p {vdd} 35950.000p {vdd} 36050.000p 0.0 37950.000p 0.0 38050.000p {vdd} 39950.000p {vdd} 40050.000p 0.0 41950.000p 0.0 42050.000p {vdd} 43950.000p {vdd} 44050.000p 0.0 45950.000p 0.0 46050.000p {vdd} 47950.000p {vdd} 48050.000p 0.0 49950.000p 0.0 50050.000p {vdd} 51950.000p {vdd} 52050.000p 0.0 53950.000p 0.0 54050.000p {vdd} 55950.000p {vdd} 56050.000p 0.0 57950.000p 0.0 58050.000p {vdd} 59950.000p {vdd} 60050.000p 0.0 61950.000p 0.0 62050.000p {vdd} 63950.000p {vdd} 64050.000p 0.0 65950.000p 0.0 66050.000p {vdd} 67950.000p {vdd} 68050.000p 0.0 69950.000p 0.0 70050.000p {vdd} 71950.000p {vdd} 72050.000p 0.0 73950.000p 0.0 74050.000p {vdd} 75950.000p {vdd} 76050.000p 0.0 77950.000p 0.0 78050.000p {vdd} 79950.000p {vdd} 80050.000p 0.0 81950.000p 0.0 82050.000p {vdd} 83950.000p {vdd} 84050.000p 0.0 85950.000p 0.0 86050.000p {vdd} 87950.000p {vdd} 88050.000p 0.0 89950.000p 0.0 90050.000p {vdd} 91950.000p {vdd} 92050.000p 0.0 93950.000p 0.0 94050.000p {vdd} 95950.000p {vdd} 96050.000p 0.0 97950.000p 0.0 98050.000p {vdd} 99950.000p {vdd} 100050.000p 0.0 101950.000p 0.0 102050.000p {vdd} 103950.000p {vdd} 104050.000p 0.0 105950.000p 0.0 106050.000p {vdd} 107950.000p {vdd} 108050.000p 0.0 109950.000p 0.0 110050.000p {vdd} 111950.000p {vdd} 112050.000p 0.0 113950.000p 0.0 114050.000p {vdd} 115950.000p {vdd} 116050.000p 0.0 117950.000p 0.0 118050.000p {vdd} 119950.000p {vdd} 120050.000p 0.0 121950.000p 0.0 122050.000p {vdd} 123950.000p {vdd} 124050.000p 0.0 125950.000p 0.0 126050.000p {vdd} 127950.000p {vdd} 128050.000p 0.0 129950.000p 0.0 130050.000p {vdd} 131950.000p {vdd} 132050.000p 0.0 133950.000p 0.0 134050.000p {vdd} 135950.000p {vdd} 136050.000p 0.0 137950.000p 0.0 138050.000p {vdd} 139950.000p {vdd} 140050.000p 0.0 141950.000p 0.0 142050.000p {vdd} 143950.000p {vdd} 144050.000p 0.0 145950.000p 0.0 146050.000p {vdd} 147950.000p {vdd} 148050.000p 0.0 149950.000p 0.0 150050.000p {vdd} 151950.000p {vdd} 152050.000p 0.0 153950.000p 0.0 154050.000p {vdd} 155950.000p {vdd} 156050.000p 0.0 157950.000p 0.0 158050.000p {vdd} 159950.000p {vdd} 160050.000p 0.0 161950.000p 0.0 162050.000p {vdd} 163950.000p {vdd} 164050.000p 0.0 165950.000p 0.0 166050.000p {vdd} 167950.000p {vdd} 168050.000p 0.0 169950.000p 0.0 170050.000p {vdd} 171950.000p {vdd} 172050.000p 0.0 173950.000p 0.0 174050.000p {vdd} 175950.000p {vdd} 176050.000p 0.0 177950.000p 0.0 178050.000p {vdd} 179950.000p {vdd} 180050.000p 0.0 181950.000p 0.0 182050.000p {vdd} 183950.000p {vdd} 184050.000p 0.0 185950.000p 0.0 186050.000p {vdd} 187950.000p {vdd} 188050.000p 0.0 189950.000p 0.0 190050.000p {vdd} 191950.000p {vdd} 192050.000p 0.0 193950.000p 0.0 194050.000p {vdd} 195950.000p {vdd} 196050.000p 0.0 197950.000p 0.0 198050.000p {vdd} 199950.000p {vdd} 200050.000p 0.0 201950.000p 0.0 202050.000p {vdd} 203950.000p {vdd} 204050.000p 0.0 205950.000p 0.0 206050.000p {vdd} 207950.000p {vdd} 208050.000p 0.0 209950.000p 0.0 210050.000p {vdd} 211950.000p {vdd} 212050.000p 0.0 213950.000p 0.0 214050.000p {vdd} 215950.000p {vdd} 216050.000p 0.0 217950.000p 0.0 218050.000p {vdd} 219950.000p {vdd} 220050.000p 0.0 221950.000p 0.0 222050.000p {vdd} 223950.000p {vdd} 224050.000p 0.0 225950.000p 0.0 226050.000p {vdd} 227950.000p {vdd} 228050.000p 0.0 230000.000p 0.0)
rref ref_src ref_in 100
xref1 ref_in vss vss vdd vdd ref_mid sky130_fd_sc_hd__inv_2
xref2 ref_mid vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vfb fb_src 0 pwl(0.000p 0.0 1957.000p 0.0 2057.000p {vdd} 3957.000p {vdd} 4057.000p 0.0 5957.000p 0.0 6057.000p {vdd} 7957.000p {vdd} 8057.000p 0.0 9957.000p 0.0 10057.000p {vdd} 11957.000p {vdd} 12057.000p 0.0 13957.000p 0.0 14057.000p {vdd} 15957.000p {vdd} 16057.000p 0.0 17957.000p 0.0 18057.000p {vdd} 19957.000p {vdd} 20057.000p 0.0 21957.000p 0.0 22057.000p {vdd} 23957.000p {vdd} 24057.000p 0.0 25957.000p 0.0 26057.000p {vdd} 27957.000p {vdd} 28057.000p 0.0 29957.000p 0.0 30057.000p {vdd} 31957.000p {vdd} 32057.000p 0.0 33957.000p 0.0 34057.000p {vdd} 35957.000p {vdd} 36057.000p 0.0 37957.000p 0.0 38057.000p {vdd} 39957.000p {vdd} 40057.000p 0.0 41957.000p 0.0 42057.000p {vdd} 43957.000p {vdd} 44057.000p 0.0 45957.000p 0.0 46057.000p {vdd} 47957.000p {vdd} 48057.000p 0.0 49957.000p 0.0 50057.000p {vdd} 51957.000p {vdd} 52057.000p 0.0 53957.000p 0.0 54057.000p {vdd} 55957.000p {vdd} 56057.000p 0.0 57957.000p 0.0 58057.000p {vdd} 59957.000p {vdd} 60057.000p 0.0 61957.000p 0.0 62057.000p {vdd} 63957.000p {vdd} 64057.000p 0.0 65957.000p 0.0 66057.000p {vdd} 67957.000p {vdd} 68057.000p 0.0 69957.000p 0.0 70057.000p {vdd} 71957.000p {vdd} 72057.000p 0.0 73957.000p 0.0 74057.000p {vdd} 75957.000p {vdd} 76057.000p 0.0 77957.000p 0.0 78057.000p {vdd} 79957.000p {vdd} 80057.000p 0.0 81957.000p 0.0 82057.000p {vdd} 83957.000p {vdd} 84057.000p 0.0 85957.000p 0.0 86057.000p {vdd} 87957.000p {vdd} 88057.000p 0.0 89957.000p 0.0 90057.000p {vdd} 91957.000p {vdd} 92057.000p 0.0 93957.000p 0.0 94057.000p {vdd} 95957.000p {vdd} 96057.000p 0.0 97957.000p 0.0 98057.000p {vdd} 99957.000p {vdd} 100057.000p 0.0 101957.000p 0.0 102057.000p {vdd} 103957.000p {vdd} 104057.000p 0.0 105957.000p 0.0 106057.000p {vdd} 107957.000p {vdd} 108057.000p 0.0 109957.000p 0.0 110057.000p {vdd} 111957.000p {vdd} 112057.000p 0.0 113957.000p 0.0 114057.000p {vdd} 115957.000p {vdd} 116057.000p 0.0 117957.000p 0.0 118057.000p {vdd} 119957.000p {vdd} 120057.000p 0.0 121957.000p 0.0 122057.000p {vdd} 123957.000p {vdd} 124057.000p 0.0 125957.000p 0.0 126057.000p {vdd} 127957.000p {vdd} 128057.000p 0.0 129957.000p 0.0 130057.000p {vdd} 131957.000p {vdd} 132057.000p 0.0 133957.000p 0.0 134057.000p {vdd} 135957.000p {vdd} 136057.000p 0.0 137957.000p 0.0 138057.000p {vdd} 139957.000p {vdd} 140057.000p 0.0 141957.000p 0.0 142057.000p {vdd} 143957.000p {vdd} 144057.000p 0.0 145957.000p 0.0 146057.000p {vdd} 147957.000p {vdd} 148057.000p 0.0 149957.000p 0.0 150057.000p {vdd} 151957.000p {vdd} 152057.000p 0.0 153957.000p 0.0 154057.000p {vdd} 155957.000p {vdd} 156057.000p 0.0 157957.000p 0.0 158057.000p {vdd} 159957.000p {vdd} 160057.000p 0.0 161957.000p 0.0 162057.000p {vdd} 163957.000p {vdd} 164057.000p 0.0 165957.000p 0.0 166057.000p {vdd} 167957.000p {vdd} 168057.000p 0.0 169957.000p 0.0 170057.000p {vdd} 171957.000p {vdd} 172057.000p 0.0 173957.000p 0.0 174057.000p {vdd} 175957.000p {vdd} 176057.000p 0.0 177957.000p 0.0 178057.000p {vdd} 179957.000p {vdd} 180057.000p 0.0 181957.000p 0.0 182057.000p {vdd} 183957.000p {vdd} 184057.000p 0.0 185957.000p 0.0 186057.000p {vdd} 187957.000p {vdd} 188057.000p 0.0 189957.000p 0.0 190057.000p {vdd} 191957.000p {vdd} 192057.000p 0.0 193957.000p 0.0 194057.000p {vdd} 195957.000p {vdd} 196057.000p 0.0 197957.000p 0.0 198057.000p {vdd} 199957.000p {vdd} 200057.000p 0.0 201957.000p 0.0 202057.000p {vdd} 203957.000p {vdd} 204057.000p 0.0 205957.000p 0.0 206057.000p {vdd} 207957.000p {vdd} 208057.000p 0.0 209957.000p 0.0 210057.000p {vdd} 211957.000p {vdd} 212057.000p 0.0 213957.000p 0.0 214057.000p {vdd} 215957.000p {vdd} 216057.000p 0.0 217957.000p 0.0 218057.000p {vdd} 219957.000p {vdd} 220057.000p 0.0 221957.000p 0.0 222057.000p {vdd} 223957.000p {vdd} 224057.000p 0.0 225957.000p 0.0 226057.000p {vdd} 227957.000p {vdd} 228057.000p 0.0 230000.000p 0.0)
rfb fb_src fb_in 100
xfb1 fb_in vss vss vdd vdd fb_mid sky130_fd_sc_hd__inv_2
xfb2 fb_mid vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
.options klu
.save v(ref) v(vctrl) i(vpin)
.control
set num_threads=1
tran 2p 230.000n 0 10p
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(ref) v(vctrl) i(vpin)
echo "transfer_done = 1"
.endc

.end
