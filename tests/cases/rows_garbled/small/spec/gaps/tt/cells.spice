* The cells of bench gaps
* other
.subckt other a b
.ends
