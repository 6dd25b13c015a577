# ota: output stack below saturation at full swing

## Failure
The ota bench prints the smallest drain-source voltage above VDSAT (PSP vdss) of the output-stack devices (folding sources, both cascodes, sinks) with each output 0.31 V away from its common-mode level. It reads -8 mV at tt, -1 mV at ss and -70 mV at ff, against the 50 mV intended. VDSAT of these lv devices does not fall below about 0.10 V at 27 C and 0.14 V at 85 C even in weak inversion, so two devices need about 0.38 V at 85 C, more than the 0.29 V that a 0.31 V swing leaves at 1.2 V.

## Status
The gain at the swing point still meets its target at tt and ss (51.4 dB and 51.5 dB), and reaches 47.6 dB at ff. The output common-mode level, the cascode gate voltages (VBPC, VBNC) and the folding source sizes are to be balanced at ff once the gain bench shows what swing the three-step error really needs.
