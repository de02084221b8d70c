* The cells of bench loopgain
* blk, extracted by Magic
.subckt blk a b
.ends
* other
.subckt other a b
.ends
