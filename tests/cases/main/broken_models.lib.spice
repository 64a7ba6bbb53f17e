* A stand-in model library for the bad-input test: it has no section 'tt', so `.lib FILE tt` fails.
.lib ss
.endl ss
