* gosmix_quadtia: quad and tia as drawn together

* tp, tn stay apart from fbp, fbn and cmo from cmi, so a bench can open the loops
.subckt gosmix_quadtia lop lon rfp rfn sp sn fbp fbn tp tn cmo cmi vcm ib vdd vss
xquad lop lon rfp rfn sp sn vss gosmix_quad
xtia sp sn fbp fbn tp tn cmo cmi vcm ib vdd vss gosmix_tia
.ends gosmix_quadtia
