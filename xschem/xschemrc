# ermkick xschem set-up: the IHP SG13G2 kit's settings, then this folder for the leaf symbols.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
