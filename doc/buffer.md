# Buffer

The buffer is two bulk-driven super source followers in parallel, a PMOS half for the upper part of the range and an NMOS half for the lower part, with a current switch that hands the bias from one half to the other as OUT crosses V_SW. Each half has a quasi-floating-gate (QFG) output device for class-AB drive and a feedback device that closes its follower loop. The schematic is `cells/buffer/buffer.sch`, written by `cells/buffer/schematic.tcl` from its device table.

| port | role |
|---|---|
| IN | input, drives the follower wells only |
| OUT | output |
| IREF | bias current from one leg of the bias block, sourced into the buffer (1.50 uA at tt) |
| VSW | switch voltage from the bias block, VDD/2 |
| VDD, VSS | 3.3 V supply and ground |

## Circuit

### Current switch and references

The I_REF leg is the tail of the current switch itself. A PMOS pair of 20/1 um, each source through 80 kOhm of rppd (310.64 squares in 8 segments), compares OUT (MSWA) with V_SW (MSWB), and the pair's NWell sits on the tail. MSWB's drain feeds the P share diode MNPS and MSWA's the N share diode MNNS, each four stacked fingers of 4.545/10 um, so that a 5/10 um stacked finger mirrors one unit u = I_B / 4 (0.4125 uA at tt) of a half's full share. Every branch of a half mirrors its share, so all of a half's currents scale alike during the hand-over.

A few currents must not follow the switch. One unit finger on each share diode feeds the PMOS diode MPR, and the sum of the two shares is I_REF whatever the switch does. MPR and the NMOS diode MNR behind it give the fixed references for the hold legs, the standby legs and the return devices.

### P half (upper range)

| device | W/L (um) | role |
|---|---|---|
| MPF, MPRP | 8/1 | follower (NWell on IN) and replica (NWell on OUT, diode-connected on GP) |
| XSINKP | 4 x 5/10 stacked, each | pair_nmos_sink: 4u into the follower (XP) and the replica (GP) |
| RXP | 1050.24 squares of rppd, 16 segments | X node's DC resistance, XP to the hold diode |
| MNHP | 2/0.5 | hold diode at u, fixed, sets XP's quiescent level |
| MNFBP | 4/0.5 | feedback device, gate on XP |
| MNSWP | 4/0.5 | series switch and cascode of the feedback device, gate VCP |
| MNCP1, MNCP2 | 2/0.5 each | VCP stack, fed with 2u of the P share less u/2 of the N share |
| MPQP | 44/1 | QFG pull-up |
| MPQBP | 22/1 | QFG bias diode, 5u of the P share and a standby 5u/16 |
| XRLP, XCBP | res_large, cap_bat | R_LARGE from the QFG gate QP to its bias, C_BAT from XP to QP (its NWell on QP) |
| MNRTP | 3.125/10 stacked | return sink on OUT, 10u/16, fixed |
| MPCXP, MPCGP | 1.25/10 stacked | u/4 of the N share into XP and GP |

### N half (lower range)

| device | W/L (um) | role |
|---|---|---|
| XNF | 4 x 3.5/2 each | pair_nmos_follower: follower (p-well on IN, drain XN) and replica (p-well on OUT, drain DRN), gates on GN, isolation ISO |
| MPND | 5/10 stacked | PMOS diode carrying u of the N share, the reference of the N sources |
| MPXN, MPDR | 4 and 5 x 5/10 stacked | 4u into XN, 5u into DRN |
| MPK, MPKB, MPXC | 2/1, 2/1, 4/0.5 | drain fix: MPXC copies XN's quiescent level to XC, MPKB sets VBK one V_SG below it, and MPK takes the replica's surplus u from DRN into GN, so DRN sits at XC |
| MNKN | 5/10 stacked | u of the N share out of GN |
| RXN | 1079.76 squares of rppd, 16 segments | X node's DC resistance, XN to the hold diode |
| MPHN | 4/0.5 | hold diode at u, fixed |
| MPFBN, MPSWN | 8/0.5 each | feedback device and its series switch, gate VCN |
| MPCN1, MPCN2 | 4/0.5 each | VCN stack, fed with 2u of the N share less u/2 of the P share |
| MNQN, MNQBN | 24/1.2, 12/1.2 | QFG pull-down and its bias diode (5u of the N share and a standby 5u/16) |
| XRLN, XCBN | res_large, cap_bat | R_LARGE from QN to its bias, C_BAT from QN to XN (its NWell on XN) |
| MPRTN | 3.125/10 stacked | return source into OUT, 10u/16, fixed |
| MNCXN, MNCGN, MPCDN | 1.25, 2.5, 1.25 /10 stacked | u/4 of the P share out of XN, u/2 out of GN, u/4 into DRN |
| MPISO1, MPISO2 | 0.5/10 each | antiparallel diode-connected PMOS from the isolation ISO to VDD, in ISO's NWell |

### How the halves hand over

A working half holds OUT at IN through its follower loop. Its X node sits at the hold diode's level, and any difference between the follower's and the sink's current flows through R_X into the hold diode, so the loop has a finite DC gain and two working halves can't fight without bound. The feedback device takes the current that OUT does not need, and the QFG device, biased at (1 + 1/16) of its quiescent share, supplies the rest.

While a half is idle its share is near zero:
- its followers and replica carry nothing, and the cut currents (u/4 of the other share) pull the P gates to VDD and the N gates to VSS, so neither follower conducts with its well forward biased near the rails
- its X node stays at the hold level through R_X, so C_BAT keeps its working charge
- its series switch is cut, because the stack's feed falls below the pull on VCP or VCN
- its QFG device carries the standby 1/16 of I_Q, and the return device on OUT, from the same fixed reference, takes that current back

The N replica's drain DRN is held at a copy of XN's quiescent level (the drain fix of the design review, R2): the replica's current source gives 5u, MPK takes 1u out of DRN through its fixed V_SG below XC and passes it into GN, and the loop through GN sets the shared gate so that the replica carries the remaining 4u. The copy leg MPXC-MPKB carries u of the N share, so while the N half is idle MPK is off and DRN is pulled to VDD, and the replica's p-well on OUT is never forward biased against it.
