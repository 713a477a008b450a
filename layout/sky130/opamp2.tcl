# Layout of the second integrator's op-amp; sizes come from build/ctdsm_sky130/params_opamp2.tcl.

source [file join [file dirname [info script]] two_stage.tcl]

two_stage_main opamp2
