* Instance of a cell that no file defines
.subckt top A B VSS
XU A B VSS missing_cell
.ends top
