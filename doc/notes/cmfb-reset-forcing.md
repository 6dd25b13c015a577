# cmfb: output forcing during RST pulled VCMO down

## Failure
The first cut of the output CMFB closed switches from OUTP and OUTN to VCMO and from CMC to VBN while RST was high, so that the fixed capacitors would leave reset with exactly VCMO - VBN across them. In a clocked transient at tt (VDD ramp to 1.2 V in 5 us, RST high until 8 us, then PH1 and PH2 every 1.25 us, OTA inputs at VCMI, 1.5 pF on each output) VCMO read 0.455 V instead of 0.600 V at the end of RST, and the output common mode started the first PH2 at 0.453 V. The common-mode current mismatch of the OTA (about 1.5 uA with CMC at VBN) flowed into the 100 kOhm divider node.

## Fix
The forcing switches were removed. The refresh capacitors stay on VCMO and VBN during RST and PH1 and join the fixed capacitors in PH2, which corrects the output common mode on every transfer phase. The refresh capacitors were raised from two to four 44 fF units a side to speed this up. In the same transient the output common mode reads 0.567 V after two PH2 phases, 0.589 V after three and 0.596 V after seven (VCMO 0.597 V), so benches must discard the first frame.
