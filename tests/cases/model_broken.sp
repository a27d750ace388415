model deck that cannot run: it names a subcircuit that no file defines
v1 a 0 1
xmissing a 0 nokit_cell
.control
op
print v(a)
.endc
.end
