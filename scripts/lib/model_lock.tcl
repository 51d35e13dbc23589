# Lock from reset through the serial port, band search included
