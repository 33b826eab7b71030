#@ field = evil
#@ reason = unknown section
[evil]
x = 1
