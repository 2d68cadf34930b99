* Starting guesses for the buffer's operating point, used by every buffer testbench.
* Each deck sets vstart, the input at its first operating point. Every node of
* a resistor chain starts at its chain's level, because a chain that starts at
* 0 V with the whole drop across one segment stops the kit's rppd model with a
* singular matrix. Newton gets more iterations before gmin stepping, which
* failed at ff_cold_rwcs with the default limit, and gmin is 10 pS, with
* which the slew operating point at ff_cold no longer stops on a singular
* matrix in the X nodes' rppd chains (some 30 pA a junction at 3 V). Dynamic
* gmin stepping alone, without source stepping, finds the slew operating point
* at ff_cold_rwcs, where the default sequence ran into a failed transient op.
.option itl1=1000 itl2=200 gmin=1e-11 gminsteps=1 srcsteps=0
.param p_on={vstart > vdd/2 ? 1 : 0}
.param tail0={max(vstart, vdd/2) + 0.85}
.nodeset v(out)={vstart} v(xdut.xp)=0.6 v(xdut.hp)=0.6 v(xdut.xn)={vdd-0.6} v(xdut.hn)={vdd-0.6}
+ v(xdut.xc)={vdd-0.6} v(xdut.qp)={vdd-0.7} v(xdut.qbp)={vdd-0.7} v(xdut.qn)=0.6 v(xdut.qbn)=0.6
+ v(xdut.gp)={p_on ? vstart-0.75 : vdd} v(xdut.gn)={p_on ? 0 : vstart+0.65} v(xdut.drn)={p_on ? vdd : vdd-0.6}
+ v(xdut.psh)={p_on ? 0.68 : 0.6} v(xdut.nsh)={p_on ? 0.6 : 0.68} v(iref)={tail0} v(xdut.vcp)={p_on ? 1.3 : 0}
+ v(xdut.vcn)={p_on ? vdd : vdd-1.5} v(xdut.iso)={vdd} v(xdut.rxp[1])=0.6 v(xdut.rxn[1])={vdd-0.6}
+ v(xdut.rxp[2])=0.6 v(xdut.rxn[2])={vdd-0.6} v(xdut.rxp[3])=0.6 v(xdut.rxn[3])={vdd-0.6} v(xdut.rxp[4])=0.6
+ v(xdut.rxn[4])={vdd-0.6} v(xdut.rxp[5])=0.6 v(xdut.rxn[5])={vdd-0.6} v(xdut.rxp[6])=0.6
+ v(xdut.rxn[6])={vdd-0.6} v(xdut.rxp[7])=0.6 v(xdut.rxn[7])={vdd-0.6} v(xdut.rxp[8])=0.6
+ v(xdut.rxn[8])={vdd-0.6} v(xdut.rxp[9])=0.6 v(xdut.rxn[9])={vdd-0.6} v(xdut.rxp[10])=0.6
+ v(xdut.rxn[10])={vdd-0.6} v(xdut.rxp[11])=0.6 v(xdut.rxn[11])={vdd-0.6} v(xdut.rxp[12])=0.6
+ v(xdut.rxn[12])={vdd-0.6} v(xdut.rxp[13])=0.6 v(xdut.rxn[13])={vdd-0.6} v(xdut.rxp[14])=0.6
+ v(xdut.rxn[14])={vdd-0.6} v(xdut.rxp[15])=0.6 v(xdut.rxn[15])={vdd-0.6} v(xdut.sa[1])={tail0}
+ v(xdut.sb[1])={tail0} v(xdut.sa[2])={tail0} v(xdut.sb[2])={tail0} v(xdut.sa[3])={tail0} v(xdut.sb[3])={tail0}
+ v(xdut.sa[4])={tail0} v(xdut.sb[4])={tail0} v(xdut.sa[5])={tail0} v(xdut.sb[5])={tail0} v(xdut.sa[6])={tail0}
+ v(xdut.sb[6])={tail0} v(xdut.sa[7])={tail0} v(xdut.sb[7])={tail0} v(xdut.xrlp.n[1])={vdd-0.7}
+ v(xdut.xrln.n[1])=0.6 v(xdut.xrlp.n[2])={vdd-0.7} v(xdut.xrln.n[2])=0.6 v(xdut.xrlp.n[3])={vdd-0.7}
+ v(xdut.xrln.n[3])=0.6 v(xdut.xrlp.n[4])={vdd-0.7} v(xdut.xrln.n[4])=0.6 v(xdut.xrlp.n[5])={vdd-0.7}
+ v(xdut.xrln.n[5])=0.6 v(xdut.xrlp.n[6])={vdd-0.7} v(xdut.xrln.n[6])=0.6 v(xdut.xrlp.n[7])={vdd-0.7}
+ v(xdut.xrln.n[7])=0.6 v(xdut.xrlp.n[8])={vdd-0.7} v(xdut.xrln.n[8])=0.6 v(xdut.xrlp.n[9])={vdd-0.7}
+ v(xdut.xrln.n[9])=0.6 v(xdut.xrlp.n[10])={vdd-0.7} v(xdut.xrln.n[10])=0.6 v(xdut.xrlp.n[11])={vdd-0.7}
+ v(xdut.xrln.n[11])=0.6 v(xdut.xrlp.n[12])={vdd-0.7} v(xdut.xrln.n[12])=0.6 v(xdut.xrlp.n[13])={vdd-0.7}
+ v(xdut.xrln.n[13])=0.6 v(xdut.xrlp.n[14])={vdd-0.7} v(xdut.xrln.n[14])=0.6 v(xdut.xrlp.n[15])={vdd-0.7}
+ v(xdut.xrln.n[15])=0.6 v(xdut.xrlp.n[16])={vdd-0.7} v(xdut.xrln.n[16])=0.6 v(xdut.xrlp.n[17])={vdd-0.7}
+ v(xdut.xrln.n[17])=0.6 v(xdut.xrlp.n[18])={vdd-0.7} v(xdut.xrln.n[18])=0.6 v(xdut.xrlp.n[19])={vdd-0.7}
+ v(xdut.xrln.n[19])=0.6 v(xdut.xrlp.n[20])={vdd-0.7} v(xdut.xrln.n[20])=0.6 v(xdut.xrlp.n[21])={vdd-0.7}
+ v(xdut.xrln.n[21])=0.6 v(xdut.xrlp.n[22])={vdd-0.7} v(xdut.xrln.n[22])=0.6 v(xdut.xrlp.n[23])={vdd-0.7}
+ v(xdut.xrln.n[23])=0.6 v(xdut.xrlp.n[24])={vdd-0.7} v(xdut.xrln.n[24])=0.6 v(xdut.xrlp.n[25])={vdd-0.7}
+ v(xdut.xrln.n[25])=0.6 v(xdut.xrlp.n[26])={vdd-0.7} v(xdut.xrln.n[26])=0.6 v(xdut.xrlp.n[27])={vdd-0.7}
+ v(xdut.xrln.n[27])=0.6 v(xdut.xrlp.n[28])={vdd-0.7} v(xdut.xrln.n[28])=0.6 v(xdut.xrlp.n[29])={vdd-0.7}
+ v(xdut.xrln.n[29])=0.6 v(xdut.xrlp.n[30])={vdd-0.7} v(xdut.xrln.n[30])=0.6 v(xdut.xrlp.n[31])={vdd-0.7}
+ v(xdut.xrln.n[31])=0.6 v(xdut.xrlp.n[32])={vdd-0.7} v(xdut.xrln.n[32])=0.6 v(xdut.xrlp.n[33])={vdd-0.7}
+ v(xdut.xrln.n[33])=0.6 v(xdut.xrlp.n[34])={vdd-0.7} v(xdut.xrln.n[34])=0.6 v(xdut.xrlp.n[35])={vdd-0.7}
+ v(xdut.xrln.n[35])=0.6 v(xdut.xrlp.n[36])={vdd-0.7} v(xdut.xrln.n[36])=0.6 v(xdut.xrlp.n[37])={vdd-0.7}
+ v(xdut.xrln.n[37])=0.6 v(xdut.xrlp.n[38])={vdd-0.7} v(xdut.xrln.n[38])=0.6 v(xdut.xrlp.n[39])={vdd-0.7}
+ v(xdut.xrln.n[39])=0.6
