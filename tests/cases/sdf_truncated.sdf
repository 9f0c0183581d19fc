// The first 33 lines of tests/cases/sdf_clean.sdf below its comment, cut off inside the case_nand2 cell
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sdf_chain")
 (DATE "Sun Dec 20 08:06:16 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sdf_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in u1/A (0.000000::0.000000))
    (INTERCONNECT u1/Y u2/A (0.000000::0.000000))
    (INTERCONNECT u2/Y u3/A (0.000000::0.000000))
    (INTERCONNECT u3/Y out (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "case_inv")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.046000::0.046000) (0.041000::0.041000))
   )
  )
 )
 (CELL
  (CELLTYPE "case_nand2")
  (INSTANCE u2)
