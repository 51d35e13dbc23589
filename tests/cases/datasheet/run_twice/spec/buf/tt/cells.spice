* The cells of this bench
