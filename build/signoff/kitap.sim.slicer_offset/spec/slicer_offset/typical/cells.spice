* The cells of bench slicer_offset