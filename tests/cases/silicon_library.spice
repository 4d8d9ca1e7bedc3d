* Made-up library with two sections; only the one called is read
.lib typical
.include silicon_kit.spice
.endl typical

.lib other
.include no_such_file.spice
.endl other
