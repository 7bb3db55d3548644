* row decoder with gated wordline drivers
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS BUFFERS
* small inverters, each line drives two predecoder gates
xa0np a0n A0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa0nn a0n A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa0tp a0t a0n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa0tn a0t a0n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa1np a1n A1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa1nn a1n A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa1tp a1t a1n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa1tn a1t a1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa2np a2n A2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa2nn a2n A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa2tp a2t a2n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa2tn a2t a2n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa3np a3n A3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa3nn a3n A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa3tp a3t a3n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xa3tn a3t a3n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PREDECODER A1A0
* inverter drives four row gates
xlo0p1 lo0n a0n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo0p2 lo0n a1n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo0n1 lo0n a0n lo0s VSS sg13_lv_nmos w=0.8u l=0.13u
xlo0n2 lo0s a1n VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xlo0ip lo0 lo0n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xlo0in lo0 lo0n VSS VSS sg13_lv_nmos w=1u l=0.13u
xlo1p1 lo1n a0t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo1p2 lo1n a1n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo1n1 lo1n a0t lo1s VSS sg13_lv_nmos w=0.8u l=0.13u
xlo1n2 lo1s a1n VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xlo1ip lo1 lo1n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xlo1in lo1 lo1n VSS VSS sg13_lv_nmos w=1u l=0.13u
xlo2p1 lo2n a0n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo2p2 lo2n a1t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo2n1 lo2n a0n lo2s VSS sg13_lv_nmos w=0.8u l=0.13u
xlo2n2 lo2s a1t VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xlo2ip lo2 lo2n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xlo2in lo2 lo2n VSS VSS sg13_lv_nmos w=1u l=0.13u
xlo3p1 lo3n a0t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo3p2 lo3n a1t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xlo3n1 lo3n a0t lo3s VSS sg13_lv_nmos w=0.8u l=0.13u
xlo3n2 lo3s a1t VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xlo3ip lo3 lo3n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xlo3in lo3 lo3n VSS VSS sg13_lv_nmos w=1u l=0.13u

* PREDECODER A3A2
* inverter drives four row gates
xhi0p1 hi0n a2n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi0p2 hi0n a3n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi0n1 hi0n a2n hi0s VSS sg13_lv_nmos w=0.8u l=0.13u
xhi0n2 hi0s a3n VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xhi0ip hi0 hi0n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xhi0in hi0 hi0n VSS VSS sg13_lv_nmos w=1u l=0.13u
xhi1p1 hi1n a2t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi1p2 hi1n a3n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi1n1 hi1n a2t hi1s VSS sg13_lv_nmos w=0.8u l=0.13u
xhi1n2 hi1s a3n VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xhi1ip hi1 hi1n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xhi1in hi1 hi1n VSS VSS sg13_lv_nmos w=1u l=0.13u
xhi2p1 hi2n a2n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi2p2 hi2n a3t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi2n1 hi2n a2n hi2s VSS sg13_lv_nmos w=0.8u l=0.13u
xhi2n2 hi2s a3t VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xhi2ip hi2 hi2n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xhi2in hi2 hi2n VSS VSS sg13_lv_nmos w=1u l=0.13u
xhi3p1 hi3n a2t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi3p2 hi3n a3t VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xhi3n1 hi3n a2t hi3s VSS sg13_lv_nmos w=0.8u l=0.13u
xhi3n2 hi3s a3t VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xhi3ip hi3 hi3n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xhi3in hi3 hi3n VSS VSS sg13_lv_nmos w=1u l=0.13u

* ROW GATES AND DRIVERS
* WLEN always arrives last, so its NMOS sits next to the output and its PMOS is
* doubled to release the row quickly. The 8 um driver PMOS charges about 160 fF
* of access gates and wire. The 8 um NMOS sets how soon the row is below 0.1 VDD,
* which the precharge and the input latches wait for.

* row 0
xr0p1 sel0n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr0p2 sel0n lo0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr0p3 sel0n hi0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr0n1 sel0n WLEN r0s1 VSS sg13_lv_nmos w=2u l=0.13u
xr0n2 r0s1 lo0 r0s2 VSS sg13_lv_nmos w=2u l=0.13u
xr0n3 r0s2 hi0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd0p WL0 sel0n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd0n WL0 sel0n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 1
xr1p1 sel1n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr1p2 sel1n lo1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr1p3 sel1n hi0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr1n1 sel1n WLEN r1s1 VSS sg13_lv_nmos w=2u l=0.13u
xr1n2 r1s1 lo1 r1s2 VSS sg13_lv_nmos w=2u l=0.13u
xr1n3 r1s2 hi0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd1p WL1 sel1n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd1n WL1 sel1n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 2
xr2p1 sel2n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr2p2 sel2n lo2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr2p3 sel2n hi0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr2n1 sel2n WLEN r2s1 VSS sg13_lv_nmos w=2u l=0.13u
xr2n2 r2s1 lo2 r2s2 VSS sg13_lv_nmos w=2u l=0.13u
xr2n3 r2s2 hi0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd2p WL2 sel2n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd2n WL2 sel2n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 3
xr3p1 sel3n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr3p2 sel3n lo3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr3p3 sel3n hi0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr3n1 sel3n WLEN r3s1 VSS sg13_lv_nmos w=2u l=0.13u
xr3n2 r3s1 lo3 r3s2 VSS sg13_lv_nmos w=2u l=0.13u
xr3n3 r3s2 hi0 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd3p WL3 sel3n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd3n WL3 sel3n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 4
xr4p1 sel4n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr4p2 sel4n lo0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr4p3 sel4n hi1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr4n1 sel4n WLEN r4s1 VSS sg13_lv_nmos w=2u l=0.13u
xr4n2 r4s1 lo0 r4s2 VSS sg13_lv_nmos w=2u l=0.13u
xr4n3 r4s2 hi1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd4p WL4 sel4n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd4n WL4 sel4n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 5
xr5p1 sel5n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr5p2 sel5n lo1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr5p3 sel5n hi1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr5n1 sel5n WLEN r5s1 VSS sg13_lv_nmos w=2u l=0.13u
xr5n2 r5s1 lo1 r5s2 VSS sg13_lv_nmos w=2u l=0.13u
xr5n3 r5s2 hi1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd5p WL5 sel5n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd5n WL5 sel5n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 6
xr6p1 sel6n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr6p2 sel6n lo2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr6p3 sel6n hi1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr6n1 sel6n WLEN r6s1 VSS sg13_lv_nmos w=2u l=0.13u
xr6n2 r6s1 lo2 r6s2 VSS sg13_lv_nmos w=2u l=0.13u
xr6n3 r6s2 hi1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd6p WL6 sel6n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd6n WL6 sel6n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 7
xr7p1 sel7n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr7p2 sel7n lo3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr7p3 sel7n hi1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr7n1 sel7n WLEN r7s1 VSS sg13_lv_nmos w=2u l=0.13u
xr7n2 r7s1 lo3 r7s2 VSS sg13_lv_nmos w=2u l=0.13u
xr7n3 r7s2 hi1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd7p WL7 sel7n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd7n WL7 sel7n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 8
xr8p1 sel8n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr8p2 sel8n lo0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr8p3 sel8n hi2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr8n1 sel8n WLEN r8s1 VSS sg13_lv_nmos w=2u l=0.13u
xr8n2 r8s1 lo0 r8s2 VSS sg13_lv_nmos w=2u l=0.13u
xr8n3 r8s2 hi2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd8p WL8 sel8n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd8n WL8 sel8n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 9
xr9p1 sel9n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr9p2 sel9n lo1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr9p3 sel9n hi2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr9n1 sel9n WLEN r9s1 VSS sg13_lv_nmos w=2u l=0.13u
xr9n2 r9s1 lo1 r9s2 VSS sg13_lv_nmos w=2u l=0.13u
xr9n3 r9s2 hi2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd9p WL9 sel9n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd9n WL9 sel9n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 10
xr10p1 sel10n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr10p2 sel10n lo2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr10p3 sel10n hi2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr10n1 sel10n WLEN r10s1 VSS sg13_lv_nmos w=2u l=0.13u
xr10n2 r10s1 lo2 r10s2 VSS sg13_lv_nmos w=2u l=0.13u
xr10n3 r10s2 hi2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd10p WL10 sel10n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd10n WL10 sel10n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 11
xr11p1 sel11n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr11p2 sel11n lo3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr11p3 sel11n hi2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr11n1 sel11n WLEN r11s1 VSS sg13_lv_nmos w=2u l=0.13u
xr11n2 r11s1 lo3 r11s2 VSS sg13_lv_nmos w=2u l=0.13u
xr11n3 r11s2 hi2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd11p WL11 sel11n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd11n WL11 sel11n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 12
xr12p1 sel12n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr12p2 sel12n lo0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr12p3 sel12n hi3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr12n1 sel12n WLEN r12s1 VSS sg13_lv_nmos w=2u l=0.13u
xr12n2 r12s1 lo0 r12s2 VSS sg13_lv_nmos w=2u l=0.13u
xr12n3 r12s2 hi3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd12p WL12 sel12n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd12n WL12 sel12n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 13
xr13p1 sel13n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr13p2 sel13n lo1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr13p3 sel13n hi3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr13n1 sel13n WLEN r13s1 VSS sg13_lv_nmos w=2u l=0.13u
xr13n2 r13s1 lo1 r13s2 VSS sg13_lv_nmos w=2u l=0.13u
xr13n3 r13s2 hi3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd13p WL13 sel13n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd13n WL13 sel13n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 14
xr14p1 sel14n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr14p2 sel14n lo2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr14p3 sel14n hi3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr14n1 sel14n WLEN r14s1 VSS sg13_lv_nmos w=2u l=0.13u
xr14n2 r14s1 lo2 r14s2 VSS sg13_lv_nmos w=2u l=0.13u
xr14n3 r14s2 hi3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd14p WL14 sel14n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd14n WL14 sel14n VSS VSS sg13_lv_nmos w=8u l=0.13u

* row 15
xr15p1 sel15n WLEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xr15p2 sel15n lo3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr15p3 sel15n hi3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xr15n1 sel15n WLEN r15s1 VSS sg13_lv_nmos w=2u l=0.13u
xr15n2 r15s1 lo3 r15s2 VSS sg13_lv_nmos w=2u l=0.13u
xr15n3 r15s2 hi3 VSS VSS sg13_lv_nmos w=2u l=0.13u
xd15p WL15 sel15n VDD VDD sg13_lv_pmos w=8u l=0.13u
xd15n WL15 sel15n VSS VSS sg13_lv_nmos w=8u l=0.13u

.ends row_decoder
