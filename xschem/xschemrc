# The kit's xschemrc, and this folder for the project's own symbols (gm_slice.sym).
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
