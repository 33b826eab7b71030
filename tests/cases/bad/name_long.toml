#@ field = design.name
#@ reason = is not a name
[design]
name = "a_name_far_longer_than_any_folder_or_spice_subcircuit_name_should_be_by_a_lot"
