.subckt tiny a b
Xchild a b tiny_child
.ends tiny
