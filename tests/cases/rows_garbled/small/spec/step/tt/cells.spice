* The cells of bench step
* blk, extracted by Magic
.subckt blk a b
.ends
