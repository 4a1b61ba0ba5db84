# ============================================================================
# tansy_comp.tcl   Devices of one comparator
# ============================================================================

proc comparator {p inp out} {
    mos ${p}_Mtail          pmos 0.68  2     "d ${p}_tail g vbp s vdd b vdd"
    mos ${p}_Minp           pmos 1     0.5   "d ${p}_first_d g $inp s ${p}_tail b ${p}_tail"
    mos ${p}_Minn           pmos 1     0.5   "d ${p}_first g vref s ${p}_tail b ${p}_tail"
    mos ${p}_Mload_d        nmos 0.5   1     "d ${p}_first_d g ${p}_first_d s vss b vss"
    mos ${p}_Mload          nmos 0.5   1     "d ${p}_first g ${p}_first_d s vss b vss"
    mos ${p}_Msecond_p      pmos 0.68  2     "d $out g vbp s vdd b vdd"
    mos ${p}_Msecond        nmos 0.5   0.5   "d $out g ${p}_first s ${p}_second_s b vss"
    mos ${p}_Msecond_en     nmos 0.5   0.13  "d ${p}_second_s g en s vss b vss"
    mos ${p}_Midle          pmos 0.15  0.13  "d $out g en s vdd b vdd"
}
