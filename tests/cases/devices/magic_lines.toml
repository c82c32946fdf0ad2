# Magic output for magic_faults, drawn for the strips dml_nor2a_n and dml_nor2a_p

# harmless

[[clean]]
stdout = "   Generating output for cell dml_nor2a_n\n"

[[clean]]
stdout = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]\n"

[[clean]]
stdout = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=1025]\n"

[[clean]]
stderr = """Cell dml_nor2a_n couldn't be read
No such file or directory
Box tool must be present
Cell dml_nor2a_p couldn't be read
No such file or directory
"""

[[clean]]
stderr = "\n"

# a load of a cell that is not one of the strips

[[fault]]
stderr = "Cell other_cell couldn't be read\nNo such file or directory\n"
line = "Cell other_cell couldn't be read"

[[fault]]
stderr = "Cell dml_nor2a_nx couldn't be read\nNo such file or directory\n"
line = "Cell dml_nor2a_nx couldn't be read"

# the two lines of a load apart

[[fault]]
stderr = "Cell dml_nor2a_n couldn't be read\n"
line = "Cell dml_nor2a_n couldn't be read"

[[fault]]
stderr = "No such file or directory\n"
line = "No such file or directory"

[[fault]]
stderr = "Cell dml_nor2a_n couldn't be read\nBox tool must be present\nNo such file or directory\n"
line = "Cell dml_nor2a_n couldn't be read"

# listed text with more on the line

[[fault]]
stderr = "Box tool must be present, layer unknown\n"
line = "Box tool must be present, layer unknown"

[[fault]]
stdout = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000] and more\n"
line = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000] and more"

[[fault]]
stdout = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=lots]\n"
line = "WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=lots]"

# any other stderr line, and stdout lines that name a fault

[[fault]]
stderr = "offf isn't a valid drc option.\n"
line = "offf isn't a valid drc option."

[[fault]]
stderr = "Value is not numeric!\n"
line = "Value is not numeric!"

[[fault]]
stdout = "Error while reading cell\n"
line = "Error while reading cell"

[[fault]]
stdout = "warning: cell dml_nor2a_n has no ports\n"
line = "warning: cell dml_nor2a_n has no ports"

[[fault]]
stdout = "Could not open file x.gds\n"
line = "Could not open file x.gds"
