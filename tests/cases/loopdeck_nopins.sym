v {xschem version=3.4.4 file_version=1.2}
K {type=primitive}
B 4 -80 -60 80 60 {}
