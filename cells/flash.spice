.subckt flash INP INN GATEP GATEN REFP REFN VCMI PH1E PH2 LATCH FAST BIAS D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS

* LADDER
xladder REFP REFN t7n t5n t3n t1n t1p t3p t5p t7p VSS ladder

* NEGATIVE THRESHOLDS
* Taps swapped, so Dm rises above -437.5, -312.5, -187.5 and -62.5 mV
xcomparator0 INP INN GATEP GATEN t7n t7p VCMI PH1E PH2 LATCH FAST BIAS D0 VDD VSS comparator
xcomparator1 INP INN GATEP GATEN t5n t5p VCMI PH1E PH2 LATCH FAST BIAS D1 VDD VSS comparator
xcomparator2 INP INN GATEP GATEN t3n t3p VCMI PH1E PH2 LATCH FAST BIAS D2 VDD VSS comparator
xcomparator3 INP INN GATEP GATEN t1n t1p VCMI PH1E PH2 LATCH FAST BIAS D3 VDD VSS comparator

* POSITIVE THRESHOLDS
xcomparator4 INP INN GATEP GATEN t1p t1n VCMI PH1E PH2 LATCH FAST BIAS D4 VDD VSS comparator
xcomparator5 INP INN GATEP GATEN t3p t3n VCMI PH1E PH2 LATCH FAST BIAS D5 VDD VSS comparator
xcomparator6 INP INN GATEP GATEN t5p t5n VCMI PH1E PH2 LATCH FAST BIAS D6 VDD VSS comparator
xcomparator7 INP INN GATEP GATEN t7p t7n VCMI PH1E PH2 LATCH FAST BIAS D7 VDD VSS comparator

* WIRE LOADS
xcwgp GATEP VSS cparasitic c=10f
xcwgn GATEN VSS cparasitic c=10f
xcwb BIAS VSS cparasitic c=10f
.ends flash
