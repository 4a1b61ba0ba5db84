* ============================================================================
* fixture.spice   Bench surroundings of the TANSY macro
* ============================================================================

* IBIAS sink from a kit NMOS mirror, EN and TRIM through 2 kohm, CLK into a
* kit buffer and 20 fF. The reference current is a parameter.

.subckt tansy_fixture vdd vss en_drive trim4_drive trim3_drive trim2_drive
+                     trim1_drive trim0_drive clk reference=1u

* reference sink
vref_supply  ref_top vss  {vdd}
iref_source  ref_top ref_gate {reference}
xsink_diode  ref_gate ref_gate vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xsink        ibias ref_gate vss vss    sg13_lv_nmos w=1u l=2u ng=1 m=1

* source resistance
ren    en_drive    en    2k
rtrim4 trim4_drive trim4 2k
rtrim3 trim3_drive trim3 2k
rtrim2 trim2_drive trim2 2k
rtrim1 trim1_drive trim1 2k
rtrim0 trim0_drive trim0 2k

* macro
xdut vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk tansy

* clock load, on its own supply so that i(vdd) is the macro's
vload_supply load_vdd vss {vdd}
xload   clk_load clk load_vdd vss sg13g2_buf_1
cload   clk vss 20f

.ends
