* MIYO control
.subckt ctrl CLK CEL WEL ENL EN FASTL CLAMP LCK WLEN COLEN PRE_N WDEN SAE VDDP VSS
* clock buffer, CLK to CK to CKW
* Wordline, sense and write timing start at CKW, two inverters after CK, so
* precharge (from CK) is off well before any wordline rises.
* ckn also drives LCK's gate, so twice a plain first stage
XB1N ckn CLK VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1
XB1P ckn CLK VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
XB2N ck  ckn VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1
XB2P ck  ckn VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2
XB3N ckwn ck  VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XB3P ckwn ck  VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1
XB4N ckw  ckwn VSS  VSS  sg13_lv_nmos w=1.60u l=0.13u ng=1
XB4P ckw  ckwn VDDP VDDP sg13_lv_pmos w=3.20u l=0.13u ng=2
* clampb = not CLAMP
* CLAMP comes from VDD and sits above VDDP while VDDP charges. While it is high,
* CKD and LCK stay low whatever CLK does, so the input latches are transparent
* and precharge is on through power-up.
XC1N clampb CLAMP VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XC1P clampb CLAMP VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* access enables
* acclb = NAND2(CEL, ENL), also gates the precharge
XA1NA acclb CEL a1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XA1NB a1    ENL VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XA1PA acclb CEL VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XA1PB acclb ENL VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XA2N accl acclb VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1
XA2P accl acclb VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* acc = accl & EN
* The raw EN from the always-on sequencer forces WLEN, SAE and WDEN low
* whatever the latches hold.
XA3NA accb accl a3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XA3NB a3   EN   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XA3PA accb accl VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XA3PB accb EN   VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1
XA4N acc accb VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XA4P acc accb VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* welb = not WEL
XW1N welb WEL VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XW1P welb WEL VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* sense-enable chain, 350 to 450 ps a stage at ss
* The short tap (one stage) serves fast mode, the long tap (three stages)
* low-power mode, whose wordline rises on leg 1 alone. FAST reaches the tap
* mux only through its latch and SAE is gated by CKW, so a change of FAST can
* never raise SAE during precharge.
XD1 ckw  taps VDDP VSS dly
XD2 taps d2   VDDP VSS dly
XD3 d2   tapl VDDP VSS dly
* fastlb = not FASTL
XF1N fastlb FASTL VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XF1P fastlb FASTL VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
* x = AOI22(FASTL, taps, fastlb, tapl) = not tap
XXN1 x  FASTL  x1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XXN2 x1 taps   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XXN3 x  fastlb x3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XXN4 x3 tapl   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XXP1 xp FASTL  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XXP2 xp taps   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XXP3 x  fastlb xp VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
XXP4 x  tapl   xp VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* y = NAND3(ckw, acc, welb) = not (CKW and a read)
XYNA y  ckw  y1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XYNB y1 acc  y2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XYNC y2 welb VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XYPA y  ckw  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XYPB y  acc  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XYPC y  welb VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* saer = NOR2(x, y) = tap & CK & read
XSNA saer x VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSNB saer y VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSPA s1   x VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XSPB saer y s1   VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* saeb, then SAE: four latch tails and four output latches, about 30 fF
XS1N saeb saer VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XS1P saeb saer VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
XS2N SAE  saeb VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1
XS2P SAE  saeb VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
* wordline and column enables, wb = NAND3(ckw, acc, saeb)
* A read's wordline and column select end at SAE, which cuts the sense latch
* off the bitlines.
XWNA wb  ckw  w1  VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XWNB w1  acc  w2  VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XWNC w2  saeb VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XWPA wb  ckw  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XWPB wb  acc  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
XWPC wb  saeb VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1
* WLEN drives sixteen driver NAND3 inputs (32 um of gate) and 26 um of wire
XL1N WLEN wb VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2
XL1P WLEN wb VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=4
* COLEN drives the column predecoder's four enable inputs
XL2N COLEN wb VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1
XL2P COLEN wb VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1
* write enable, wdb = NAND3(ckw, acc, WEL)
XDNA wdb ckw e1  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XDNB e1  acc e2  VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XDNC e2  WEL VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XDPA wdb ckw VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XDPB wdb acc VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
XDPC wdb WEL VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1
* WDEN drives four slices
XE1N WDEN wdb VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XE1P WDEN wdb VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1
* CKD replica, a wordline driver's NAND3 and leg 1
XRNA rb ckw  r1  VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XRNB r1 VDDP r2  VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XRNC r2 VDDP VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XRPA rb ckw  VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
* the two always-off PMOS of the NAND3, kept for the replica's node load
XRPB rb VDDP VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XRPC rb VDDP VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1
XRL1N rwl rb VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1
XRL1P rwl rb VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1
* replica load: the 32 pass gates of a row as one 9.6u gate, and its wire
XRLD VSS rwl VSS VSS sg13_lv_nmos w=9.60u l=0.13u ng=8
CRW rwl VSS 10f
* detect the replica's fall, then one delay stage of margin for the far end
XRD1N rd1 rwl VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XRD1P rd1 rwl VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XRD2N rd2 rd1 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XRD2P rd2 rd1 VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u ng=1
XRD3 rd2 repl VDDP VSS dly
* ckdbr = OAI21(ck, repl, clampb) = not CKD; the NMOS stack is wide because
* its fall starts PRE_N's rise, which must beat every wordline
XKNA ckdbr ck     k2  VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XKNB ckdbr repl   k2  VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XKNC k2    clampb VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XKPA k1    repl   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
XKPB ckdbr ck     k1   VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1
XKPC ckdbr clampb VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1
* PRE_N = NOR2(ckdbr, acclb): sixteen precharges and four sense amplifiers,
* about 50 fF; it must rise before the wordline, two gates after CK against
* the wordline's four, so its PMOS are wide (8u each in series)
XPNA PRE_N ckdbr VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XPNB PRE_N acclb VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1
XPPA p1    acclb VDDP VDDP sg13_lv_pmos w=8.00u l=0.13u ng=4
XPPB PRE_N ckdbr p1   VDDP sg13_lv_pmos w=8.00u l=0.13u ng=4
* LCK = AOI21(ckn, ckdbr, CLAMP): fourteen latches and 20 fF of wire
* LCK rises two gates after the CLK pin, which keeps the hold time short, and
* falls with CKD, once the far-end wordline is low, so new inputs never reach
* a wordline still high.
XLKNA LCK  ckn   lk1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XLKNB lk1  ckdbr VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XLKNC LCK  CLAMP VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XLKPA lk2  ckn   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XLKPB lk2  ckdbr VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
XLKPC LCK  CLAMP lk2 VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2
.ends ctrl
