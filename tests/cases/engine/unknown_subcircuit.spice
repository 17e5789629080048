* instance of a subcircuit that no file defines
X0 A 0 nosuch_cell
