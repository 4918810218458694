* No leaf cells, the stand-in is one subcircuit
