# The board capacitor would be written into every bench as `NaNn`.
#@ field = sg13g2.param.ext_cref_nf
#@ reason = not a finite number
[sg13g2.param]
ext_cref_nf = nan
