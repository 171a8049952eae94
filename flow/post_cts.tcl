# The clock and constraints again, after the clock tree step
read_sdc [file join [file dirname [info script]] constraint.sdc]
