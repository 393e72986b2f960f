* Lock-range detector: skewed starved inverters on X and the proportional command gates
.subckt lock_range x ud arm tune_lo0 tune_lo1 tune_lo2 tune_hi0 tune_hi1 tune_hi2 pbias nbias src1 src2 snk1 snk2 in_range vdd vss

* lo1
XMlo1S0 dlo1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo1S1 dlo1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo1L dlo1 pbias vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1
XMlo1W0 slo10 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K0 dlo1 pbias slo10 vdd sg13_lv_pmos w=0.2u l=1u ng=1
XMlo1W1 slo11 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K1 dlo1 pbias slo11 vdd sg13_lv_pmos w=0.4u l=1u ng=1
XMlo1W2 slo12 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo1K2 dlo1 pbias slo12 vdd sg13_lv_pmos w=0.8u l=1u ng=1

* lo2
XMlo2S0 dlo2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo2S1 dlo2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMlo2L dlo2 pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=1
XMlo2W0 slo20 tune_lo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K0 dlo2 pbias slo20 vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMlo2W1 slo21 tune_lo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K1 dlo2 pbias slo21 vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMlo2W2 slo22 tune_lo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMlo2K2 dlo2 pbias slo22 vdd sg13_lv_pmos w=0.6u l=1u ng=1

* hi1
XMhi1S0 dhi1 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMhi1L dhi1 pbias vdd vdd sg13_lv_pmos w=3.7u l=1u ng=1
XMhi1W0 shi10 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K0 dhi1 pbias shi10 vdd sg13_lv_pmos w=0.2u l=1u ng=1
XMhi1W1 shi11 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K1 dhi1 pbias shi11 vdd sg13_lv_pmos w=0.4u l=1u ng=1
XMhi1W2 shi12 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi1K2 dhi1 pbias shi12 vdd sg13_lv_pmos w=0.8u l=1u ng=1

* hi2
XMhi2S0 dhi2 x vss vss sg13_lv_nmos w=4u l=0.28u ng=1
XMhi2L dhi2 pbias vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1
XMhi2W0 shi20 thb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K0 dhi2 pbias shi20 vdd sg13_lv_pmos w=0.6u l=1u ng=1
XMhi2W1 shi21 thb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K1 dhi2 pbias shi21 vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMhi2W2 shi22 thb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhi2K2 dhi2 pbias shi22 vdd sg13_lv_pmos w=2.4u l=1u ng=1

* tune_hi inverters
XMTH0N thb0 tune_hi0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH0P thb0 tune_hi0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTH1N thb1 tune_hi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH1P thb1 tune_hi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTH2N thb2 tune_hi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTH2P thb2 tune_hi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* edge sensing
XMElo1N elo1 dlo1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMElo1P elo1 dlo1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMElo2N elo2 dlo2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMElo2P elo2 dlo2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMEhi1N ehi1 dhi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMEhi1P ehi1 dhi1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMEhi2N ehi2 dhi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMEhi2P ehi2 dhi2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMBlo1N below1 elo1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBlo1P below1 elo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBlo2N below2 elo2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBlo2P below2 elo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* commands
XMUDBN udb ud vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMUDBP udb ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsrc1N1 nsrc1 below1 Nsrc1a vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc1N2 Nsrc1a ud Nsrc1b vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc1N3 Nsrc1b arm vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc1P1 nsrc1 below1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsrc1P2 nsrc1 ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsrc1P3 nsrc1 arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOsrc1N src1 nsrc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOsrc1P src1 nsrc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNsrc2N1 nsrc2 below2 Nsrc2a vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc2N2 Nsrc2a ud Nsrc2b vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc2N3 Nsrc2b arm vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsrc2P1 nsrc2 below2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsrc2P2 nsrc2 ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsrc2P3 nsrc2 arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOsrc2N src2 nsrc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOsrc2P src2 nsrc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNsnk1N1 nsnk1 ehi1 Nsnk1a vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk1N2 Nsnk1a udb Nsnk1b vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk1N3 Nsnk1b arm vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk1P1 nsnk1 ehi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsnk1P2 nsnk1 udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsnk1P3 nsnk1 arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOsnk1N snk1 nsnk1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOsnk1P snk1 nsnk1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNsnk2N1 nsnk2 ehi2 Nsnk2a vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk2N2 Nsnk2a udb Nsnk2b vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk2N3 Nsnk2b arm vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNsnk2P1 nsnk2 ehi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsnk2P2 nsnk2 udb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNsnk2P3 nsnk2 arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOsnk2N snk2 nsnk2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOsnk2P snk2 nsnk2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* in_range
XMRN1 in_range below1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRN2 in_range ehi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP1 nr below1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMRP2 in_range ehi1 nr vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends lock_range
