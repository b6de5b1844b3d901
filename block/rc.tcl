# OpenROAD (sourced by flow.tcl after routing): one SPEF per corner, extracted by
# OpenRCX with the kit's rules of the corner's RC corner (spec.yaml: tt-nom, ss-max,
# ff-min; tests/test_01_spec.py compares).  Paths are relative to $PDK_ROOT/sky130A.
# The *.calibre rules, not *.spef_extractor: those give about half the capacitance.
set rcx {
    tt_025C_1v80 libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
    ss_100C_1v60 libs.tech/openlane/rules.openrcx.sky130A.max.calibre
    ff_n40C_1v95 libs.tech/openlane/rules.openrcx.sky130A.min.calibre
}

proc extract_corners {kit out rcx} {
    foreach {corner rules} $rcx {
        define_process_corner -ext_model_index 0 $corner
        extract_parasitics -ext_model_file $kit/$rules
        write_spef $out/$corner.spef
        puts "egret: spef $corner $rules"
    }
}
