* {{ name }}: the piezoelectric transducer and its series inductor, timflip's source model.
* Written by timflip.source from {{ origin }}; do not edit: write it again with
*   {{ command }}
* Ip: {{ ip }} A amplitude sine at {{ fp }} Hz, phase {{ phase }} deg, from pin A into node t (a
*   positive current drives B positive); Cp and Rp between t and A; L and R_L from t to pin B;
*   C_pin from each of pins A and B to VSS.
* Ideal elements: a bench model, never part of a signed-off cell.
.subckt {{ name }} A B VSS
Ip  A t SIN(0 {{ ip }} {{ fp }} 0 0 {{ phase }})
Cp  t A {{ cp }}
Rp  t A {{ rp }}
L1  t x {{ l }}
RL  x B {{ r_l }}
CpA A VSS {{ c_pin }}
CpB B VSS {{ c_pin }}
.ends {{ name }}
