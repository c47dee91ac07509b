* A kit device of an unknown model
.subckt amp VDD VSS IN OUT
X0 OUT IN tail VSS nokit_fet w=1 l=1
.ends amp
