* Top level of the defect cases
xamp vdd vss a b amp
xdac vdd o1 o2 dac
xother vdd vss a b other
