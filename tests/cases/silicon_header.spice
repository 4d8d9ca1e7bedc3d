* Made-up corner header: the stand-in kit through a .include and a .lib section
.param vdd=1.8
.lib silicon_library.spice typical
