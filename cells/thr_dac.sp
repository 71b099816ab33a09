.subckt thr_dac c6 c5 c4 c3 c2 c1 c0 refp refn nbias vdd vss

* LOADS
Rp vdd refp {5.1k*rfac}
Rn vdd refn {5.1k*rfac}

* OUTPUT DECOUPLING
Cdp refp vss {1p*cfac}
Cdn refn vss {1p*cfac}

* COMMON MODE SOURCES
Nfixp refp nbias vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nfixn refn nbias vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07

* SIGN
Npos pos c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nppos pos c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 0
Nia0 sa0 nbias vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nap0 refp na0 sa0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nan0 refn ta0 sa0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nib0 sb0 nbias vss vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nbn0 refn nb0 sb0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nbp0 refp tb0 sb0 vss nmos_rvt l=20n nfin=1 adej=9.18e-16 asej=9.18e-16 pdej=1.22e-07 psej=1.22e-07
Nax0 na0 c0 xa0 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay0 xa0 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax0 na0 c0 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay0 na0 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat0 ta0 na0 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat0 ta0 na0 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx0 nb0 c0 xb0 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby0 xb0 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx0 nb0 c0 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby0 nb0 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt0 tb0 nb0 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt0 tb0 nb0 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 1
Nia1 sa1 nbias vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nap1 refp na1 sa1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nan1 refn ta1 sa1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nib1 sb1 nbias vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbn1 refn nb1 sb1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbp1 refp tb1 sb1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nax1 na1 c1 xa1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay1 xa1 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax1 na1 c1 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay1 na1 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat1 ta1 na1 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat1 ta1 na1 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx1 nb1 c1 xb1 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby1 xb1 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx1 nb1 c1 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby1 nb1 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt1 tb1 nb1 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt1 tb1 nb1 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 2
Nia2 sa2 nbias vss vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nap2 refp na2 sa2 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nan2 refn ta2 sa2 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nib2 sb2 nbias vss vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbn2 refn nb2 sb2 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nbp2 refp tb2 sb2 vss nmos_rvt l=20n nfin=4 adej=3.672e-15 asej=3.672e-15 pdej=2.84e-07 psej=2.84e-07
Nax2 na2 c2 xa2 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay2 xa2 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax2 na2 c2 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay2 na2 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat2 ta2 na2 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat2 ta2 na2 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx2 nb2 c2 xb2 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby2 xb2 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx2 nb2 c2 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby2 nb2 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt2 tb2 nb2 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt2 tb2 nb2 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 3
Nia3 sa3 nbias vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nap3 refp na3 sa3 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nan3 refn ta3 sa3 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nib3 sb3 nbias vss vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nbn3 refn nb3 sb3 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nbp3 refp tb3 sb3 vss nmos_rvt l=20n nfin=4 nf=2 adej=3.672e-15 asej=7.344e-15 pdej=2.84e-07 psej=5.68e-07
Nax3 na3 c3 xa3 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay3 xa3 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax3 na3 c3 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay3 na3 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat3 ta3 na3 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat3 ta3 na3 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx3 nb3 c3 xb3 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby3 xb3 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx3 nb3 c3 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby3 nb3 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt3 tb3 nb3 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt3 tb3 nb3 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 4
Nia4 sa4 nbias vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nap4 refp na4 sa4 vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nan4 refn ta4 sa4 vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nib4 sb4 nbias vss vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbn4 refn nb4 sb4 vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nbp4 refp tb4 sb4 vss nmos_rvt l=20n nfin=4 nf=4 adej=7.344e-15 asej=1.102e-14 pdej=5.68e-07 psej=8.52e-07
Nax4 na4 c4 xa4 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay4 xa4 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax4 na4 c4 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay4 na4 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat4 ta4 na4 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat4 ta4 na4 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx4 nb4 c4 xb4 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby4 xb4 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx4 nb4 c4 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby4 nb4 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt4 tb4 nb4 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt4 tb4 nb4 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* BIT 5
Nia5 sa5 nbias vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nap5 refp na5 sa5 vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nan5 refn ta5 sa5 vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nib5 sb5 nbias vss vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nbn5 refn nb5 sb5 vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nbp5 refp tb5 sb5 vss nmos_rvt l=20n nfin=4 nf=8 adej=1.469e-14 asej=1.836e-14 pdej=1.136e-06 psej=1.42e-06
Nax5 na5 c5 xa5 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nay5 xa5 pos vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npax5 na5 c5 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npay5 na5 pos vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nat5 ta5 na5 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npat5 ta5 na5 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbx5 nb5 c5 xb5 vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nby5 xb5 c6 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbx5 nb5 c5 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npby5 nb5 c6 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Nbt5 tb5 nb5 vss vss nmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07
Npbt5 tb5 nb5 vdd vdd pmos_rvt l=20n nfin=2 adej=1.836e-15 asej=1.836e-15 pdej=1.76e-07 psej=1.76e-07

* WIRE LOAD
Cw_pos pos vss {0.15f*cfac*wl}
Cw_sa0 sa0 vss {0.15f*cfac*wl}
Cw_na0 na0 vss {0.15f*cfac*wl}
Cw_xa0 xa0 vss {0.15f*cfac*wl}
Cw_ta0 ta0 vss {0.15f*cfac*wl}
Cw_sb0 sb0 vss {0.15f*cfac*wl}
Cw_nb0 nb0 vss {0.15f*cfac*wl}
Cw_xb0 xb0 vss {0.15f*cfac*wl}
Cw_tb0 tb0 vss {0.15f*cfac*wl}
Cw_sa1 sa1 vss {0.15f*cfac*wl}
Cw_na1 na1 vss {0.15f*cfac*wl}
Cw_xa1 xa1 vss {0.15f*cfac*wl}
Cw_ta1 ta1 vss {0.15f*cfac*wl}
Cw_sb1 sb1 vss {0.15f*cfac*wl}
Cw_nb1 nb1 vss {0.15f*cfac*wl}
Cw_xb1 xb1 vss {0.15f*cfac*wl}
Cw_tb1 tb1 vss {0.15f*cfac*wl}
Cw_sa2 sa2 vss {0.15f*cfac*wl}
Cw_na2 na2 vss {0.15f*cfac*wl}
Cw_xa2 xa2 vss {0.15f*cfac*wl}
Cw_ta2 ta2 vss {0.15f*cfac*wl}
Cw_sb2 sb2 vss {0.15f*cfac*wl}
Cw_nb2 nb2 vss {0.15f*cfac*wl}
Cw_xb2 xb2 vss {0.15f*cfac*wl}
Cw_tb2 tb2 vss {0.15f*cfac*wl}
Cw_sa3 sa3 vss {0.15f*cfac*wl}
Cw_na3 na3 vss {0.15f*cfac*wl}
Cw_xa3 xa3 vss {0.15f*cfac*wl}
Cw_ta3 ta3 vss {0.15f*cfac*wl}
Cw_sb3 sb3 vss {0.15f*cfac*wl}
Cw_nb3 nb3 vss {0.15f*cfac*wl}
Cw_xb3 xb3 vss {0.15f*cfac*wl}
Cw_tb3 tb3 vss {0.15f*cfac*wl}
Cw_sa4 sa4 vss {0.15f*cfac*wl}
Cw_na4 na4 vss {0.15f*cfac*wl}
Cw_xa4 xa4 vss {0.15f*cfac*wl}
Cw_ta4 ta4 vss {0.15f*cfac*wl}
Cw_sb4 sb4 vss {0.15f*cfac*wl}
Cw_nb4 nb4 vss {0.15f*cfac*wl}
Cw_xb4 xb4 vss {0.15f*cfac*wl}
Cw_tb4 tb4 vss {0.15f*cfac*wl}
Cw_sa5 sa5 vss {0.15f*cfac*wl}
Cw_na5 na5 vss {0.15f*cfac*wl}
Cw_xa5 xa5 vss {0.15f*cfac*wl}
Cw_ta5 ta5 vss {0.15f*cfac*wl}
Cw_sb5 sb5 vss {0.15f*cfac*wl}
Cw_nb5 nb5 vss {0.15f*cfac*wl}
Cw_xb5 xb5 vss {0.15f*cfac*wl}
Cw_tb5 tb5 vss {0.15f*cfac*wl}
.ends thr_dac
