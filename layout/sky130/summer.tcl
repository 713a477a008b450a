# Layout of the summer op-amp; sizes come from build/ctdsm_sky130/params_summer.tcl.

source [file join [file dirname [info script]] two_stage.tcl]

# start-up pair below the input pair, sharing its tail
two_stage_main summer {{nfet startup d1 d2 ibias ibias tail vss}}
