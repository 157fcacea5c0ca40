* tia: shunt-feedback CMOS inverter transimpedance amplifier, feedback resistor RF on res_high_po.
* Used twice: the main TIA (IN from the photodiode) and the identical replica (INR, 0.5 pF MIM).
* Self-biased: IN and OUT sit at the inverter's trip point, 0.79 V ss_cold, 0.89 V tt, 1.01 V ff_hot.
* Low-threshold (lvt) devices keep the inverter out of weak inversion at ss_cold (1.62 V, -40 C);
* regular-Vt devices of the same size fell to 5 uA there, with a transimpedance of 45 dBOhm.
* Current per TIA (.op, alone): 0.15 mA ss_cold, 0.44 mA tt, 0.75 mA ff_hot.
* Open-loop gain A = (gmn + gmp)/(gdsn + gdsp): 25 ss_cold, 18 tt, 11 ff_hot; inverter output
* resistance 9.2, 4.7, 2.9 kOhm; Zt = (A RF - Rout)/(1 + A) = 3.5 kOhm (70.9 dBOhm) at tt.
.subckt tia IN OUT VDDA VSSA
XMN OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ; L 0.25 rather than 0.15 raises A to 11 or more at every corner (zt_dbohm)
XMP OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ; W 2 x MN's puts the trip point near mid-supply, the common mode postamp1 needs
XRF IN OUT VSSA sky130_fd_pr__res_high_po W=1.41 L=16 ; 11.3 squares: RF 3.96 kOhm tt, 3.61 kOhm ff_hot (res low), so zt_dbohm >= 66
.ends
