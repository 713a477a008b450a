{# shared body of the two-stage Miller op-amps; the including template closes the subcircuit -#}
.subckt {{ cell }} inp inn outp outn vcm ibias vdd vss

* bias diode
{{ fet("XMB", "ibias ibias vss vss", bias) }}

* input pair and tail
{{ fet("XM1", "d1 inp tail vss", pair) }}
{{ fet("XM2", "d2 inn tail vss", pair) }}
{{ fet("XM0", "tail ibias vss vss", tail) }}

* first-stage loads, gates from the CMFB
{{ fet("XM3", "d1 cmfb vdd vdd", load) }}
{{ fet("XM4", "d2 cmfb vdd vdd", load) }}

* output stage
{{ fet("XM5", "outp d1 vdd vdd", driver) }}
{{ fet("XM6", "outn d2 vdd vdd", driver) }}
{{ fet("XM7", "outp ibias vss vss", sink) }}
{{ fet("XM8", "outn ibias vss vss", sink) }}

* Miller compensation with nulling resistors
{{ resistor("XRZ1", "d1", "z1", zero) }}
{{ resistor("XRZ2", "d2", "z2", zero) }}
{{ capacitor("XCC1", "z1 outp", miller) }}
{{ capacitor("XCC2", "z2 outn", miller) }}

* common-mode sense
{{ resistor("XRS1", "outp", "sense", sense) }}
{{ resistor("XRS2", "outn", "sense", sense) }}
{{ capacitor("XCS1", "sense outp", sense_cap) }}
{{ capacitor("XCS2", "sense outn", sense_cap) }}

* common-mode error amplifier
{{ fet("XM9", "cmfb sense ctail vss", cm_pair) }}
{{ fet("XM10", "cref vcm ctail vss", cm_pair) }}
{{ fet("XM11", "ctail ibias vss vss", cm_tail) }}
{{ fet("XM12", "cmfb cmfb vdd vdd", cm_load) }}
{{ fet("XM13", "cref cref vdd vdd", cm_load) }}
