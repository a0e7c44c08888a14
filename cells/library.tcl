# ----------------------------------------------------------------------------
# library.tcl  generator call of every cell in the library
# ----------------------------------------------------------------------------
# The layout is never committed; these calls are its source.

set dcvs::library {
    dcvs_and2_1  {and2 -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_xor2_1  {xor2 -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_ao21_1  {ao21 -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_s2d_1   {s2d  -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_and2_2  {and2 -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_and2_4  {and2 -drive 4 -grid {0.24 0.37} -offset 0.05}
    dcvs_xor2_2  {xor2 -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_xor2_4  {xor2 -drive 4 -grid {0.24 0.37} -offset 0.05}
    dcvs_ao21_2  {ao21 -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_ao21_4  {ao21 -drive 4 -grid {0.24 0.37} -offset 0.05}
    dcvs_s2d_2   {s2d  -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_s2d_4   {s2d  -drive 4 -grid {0.24 0.37} -offset 0.05}
    dcvs_maj3_1  {maj3 -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_maj3_2  {maj3 -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_maj3_4  {maj3 -drive 4 -grid {0.24 0.37} -offset 0.05}
    dcvs_conb_1  {conb -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_tap_1   {tap  -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_fill_1  {fill -drive 1 -grid {0.24 0.37} -offset 0.05}
    dcvs_fill_2  {fill -drive 2 -grid {0.24 0.37} -offset 0.05}
    dcvs_fill_4  {fill -drive 4 -grid {0.24 0.37} -offset 0.05}
}
