* three fingers of one device, the third drawn the other way round,
* a finger of another width, a dummy and a wire capacitor
.subckt core vdd vss vbp out other
X0 out vbp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.10p as=0.20p pd=1.0u ps=2.0u pre_layout=0
X1 out vbp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.10p as=0.20p pd=1.0u ps=2.0u pre_layout=0
X2 vdd vbp out vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.30p as=0.05p pd=3.0u ps=0.5u pre_layout=0
X3 out vbp vdd vdd sg13_lv_pmos w=0.4u l=10u ng=1 ad=0.10p as=0.20p pd=1.0u ps=2.0u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.10p as=0.10p pd=1.0u ps=1.0u pre_layout=0
X5 other vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=1.0u ps=1.0u pre_layout=0
C0 out vss 1.5f
.ends
