* Behavioural reference detector: the reference is never lost
.subckt reference_detector ref lost vdd vss
rlost lost vss 1k
.ends reference_detector
