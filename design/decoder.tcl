# Transistor sizes of the tap decoder's gate cells, read by the gate generators
# (layout/gates.tcl) and by make decoder-schematic, which writes xschem/dec_*.sch.
# Every nfet of a cell has one size and every pfet another: total width in um
# and fingers.
set decoder {
    length 0.15
    cells {
        dec_inv_in     {nfet {6 2}  pfet {12 4}}
        dec_inv_line   {nfet {14 5} pfet {28 8}}
        dec_inv_out    {nfet {3 1}  pfet {6 2}}
        dec_nand2      {nfet {3 1}  pfet {3 1}}
        dec_nand3      {nfet {3.2 1} pfet {3 1}}
        dec_nand2_line {nfet {6 2}  pfet {6 2}}
        dec_nand3_line {nfet {6 2}  pfet {6 2}}
        dec_nor2       {nfet {2 1}  pfet {6 2}}
        dec_nor2_line  {nfet {4 2}  pfet {14 4}}
    }
}
