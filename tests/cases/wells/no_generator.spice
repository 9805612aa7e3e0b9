* no_generator    a well view that does not name its generator
.param well_area_INP = 746.8272  well_perimeter_INP = 445.32
