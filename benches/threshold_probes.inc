* Diodes at 100 nA times W/L, apart from the block, one for each device length and source voltage. At that
* criterion Vgs - Vth matches 2 Id / gm within 10 mV near 0.15 V. The pa probes serve tails and uppers.
* The pc probes must keep the cascodes' finger width, because the threshold falls by about 20 mV from
* 10 um to 24 um fingers.
ipa0 0 pa0 7.692u
ipa1 0 pa1 7.692u
ipa2 0 pa2 7.692u
ipa3 0 pa3 7.692u
ipa4 0 pa4 7.692u
xpa0 pa0 pa0 sa0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xpa1 pa1 pa1 sa1 0 sg13_lv_nmos w=10u l=0.13u ng=2
xpa2 pa2 pa2 sa2 0 sg13_lv_nmos w=10u l=0.13u ng=2
xpa3 pa3 pa3 sa3 0 sg13_lv_nmos w=10u l=0.13u ng=2
xpa4 pa4 pa4 sa4 0 sg13_lv_nmos w=10u l=0.13u ng=2
vsa0 sa0 0 0
vsa1 sa1 0 0.25
vsa2 sa2 0 0.5
vsa3 sa3 0 0.75
vsa4 sa4 0 1.0
ipc0 0 pc0 8u
ipc1 0 pc1 8u
ipc2 0 pc2 8u
ipc3 0 pc3 8u
ipc4 0 pc4 8u
xpc0 pc0 pc0 sc0 0 sg13_lv_nmos w=28u l=0.35u ng=2
xpc1 pc1 pc1 sc1 0 sg13_lv_nmos w=28u l=0.35u ng=2
xpc2 pc2 pc2 sc2 0 sg13_lv_nmos w=28u l=0.35u ng=2
xpc3 pc3 pc3 sc3 0 sg13_lv_nmos w=28u l=0.35u ng=2
xpc4 pc4 pc4 sc4 0 sg13_lv_nmos w=28u l=0.35u ng=2
vsc0 sc0 0 0
vsc1 sc1 0 0.25
vsc2 sc2 0 0.5
vsc3 sc3 0 0.75
vsc4 sc4 0 1.0
