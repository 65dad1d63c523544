# Flattened, synthesis merges the flops of f[7] and c[15] with the sequencer's band register
# bits, which take the same input, and those two lines then leave from inside the sequencer,
# 80 to 160 ps after the others at the slow corner. Kept in their own module, every band line
# has its own output flop.
setattr -mod -set keep_hierarchy 1 dll_band_out*
