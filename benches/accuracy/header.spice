* header.spice   Typical corner, as signoff writes it
.lib @KIT@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @KIT@/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib @KIT@/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib @KIT@/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib @KIT@/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib @KIT@/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include @KIT@/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2
.param iref=1e-06
