# MDAC top-plate switches

The VCMI top-plate switches were 40 um by 0.13 um, sized for a top-plate time constant near 0.1 ns at ss. Their junction and overlap capacitance sits on the summing node, where it lowers beta and raises the sampling noise. The time constant only has to stay well inside the 0.3 ns by which PH1E leads PH1, so they are now 24 um, which scales the estimate to about 0.17 ns at ss. Cp at 105 C fell by about 15 fF. The time constant was not simulated again at ss, and the flash path should be compared with it when the stage testbench reports the dynamic flash error.
