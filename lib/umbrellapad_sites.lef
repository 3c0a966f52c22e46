# umbrellapad I/O sites (CLASS PAD), written by umbrellapad/lef.py from the templates.
# Read after the technology LEF and before the cell LEFs; OpenROAD:
#   make_io_sites -horizontal_site UMB_IO -vertical_site UMB_IO -corner_site UMB_IO_CORNER ...
# (lib/umbrellapad.tcl: umb_io_sites gives the rotations that turn the cells to the core).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# slice rows: 1 um wide, the slice height deep
SITE UMB_SLICE
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 1.000 BY 15.000 ;
END UMB_SLICE

# slice corner: slice height square
SITE UMB_SLICE_CORNER
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 15.000 BY 15.000 ;
END UMB_SLICE_CORNER

# I/O rows: io.site_width wide, the pad cell height deep
SITE UMB_IO
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 1.000 BY 78.000 ;
END UMB_IO

# pad corner: pad cell height square
SITE UMB_IO_CORNER
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 78.000 BY 78.000 ;
END UMB_IO_CORNER

# 3.3 V slice rows: 1 um wide, the 3.3 V slice height deep
SITE UMB_HV_SLICE
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 1.000 BY 33.500 ;
END UMB_HV_SLICE

# 3.3 V slice corner: 3.3 V slice height square
SITE UMB_HV_CORNER
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 33.500 BY 33.500 ;
END UMB_HV_CORNER

# 3.3 V I/O rows: the 3.3 V pad template's io.site_width wide, its pad cell height deep
SITE UMB_HV_IO
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 1.000 BY 96.500 ;
END UMB_HV_IO

# 3.3 V pad corner: the 3.3 V pad cell height square
SITE UMB_HV_IO_CORNER
  CLASS PAD ;
  SYMMETRY R90 ;
  SIZE 96.500 BY 96.500 ;
END UMB_HV_IO_CORNER

END LIBRARY
