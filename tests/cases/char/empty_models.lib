* Model library for tests of linear stand-in cells: section tt holds no models
.lib tt
.endl tt
