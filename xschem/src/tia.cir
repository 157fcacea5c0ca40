* tia: shunt-feedback CMOS inverter transimpedance amplifier, feedback resistor RF on res_high_po.
* Used twice: the main TIA (IN from the photodiode) and the identical replica (INR, 0.5 pF MIM).
* Self-biased: IN and OUT sit at the inverter's trip point, 0.87 V ss_cold, 1.06 V tt, 1.28 V ff_hot:
* a PMOS eight times the NMOS's W/L ratio over L raises it above mid-supply, which postamp1's lvt
* pair needs (gm/Id at most 15 leaves Vgs 0.77 V at ss_cold, and the tail needs about 0.1 V).
* Low-threshold (lvt) devices keep the inverter out of weak inversion at ss_cold (1.62 V, -40 C);
* regular-Vt devices of the same size fell to 5 uA there, with a transimpedance of 45 dBOhm.
* Current per TIA (.op, alone): 0.15 mA ss_cold, 0.44 mA tt, 0.72 mA ff_hot.
* Open-loop gain A = (gmn + gmp)/(gdsn + gdsp): 19 ss_cold, 13 tt, 8.5 ff_hot; inverter output
* resistance 7.4, 3.9, 2.4 kOhm; Zt = (A RF - Rout)/(1 + A) = 3.4 kOhm (70.7 dBOhm) at tt.
* (Scratch .op decks on the kit's corner models, schematic; Zt and bandwidth: tia_ac.)
.subckt tia IN OUT VDDA VSSA
XMN OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=4 nf=1 ; L 0.25 rather than 0.15 for ro: A of 8.5 or more at every corner (zt_dbohm)
XMP OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ; W 8 x MN's sets the trip point 0.87 - 1.28 V, the common mode postamp1 needs
XRF IN OUT VSSA sky130_fd_pr__res_high_po W=1.41 L=16 ; 11.3 squares: RF 3.96 kOhm tt, 3.61 kOhm ff_hot (res low), so zt_dbohm >= 66
.ends
