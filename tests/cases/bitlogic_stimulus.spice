vbit1 bit1 0 pwl(0n 0 11n 0 11.05n 0 15n 0 15.05n 0 19n 0 19.05n 0 23n 0 23.05n 0 27n 0 27.05n 1 31n 1 31.05n 1 35n 1 35.05n 0 39n 0 39.05n 0 43n 0 43.05n 1 47n 1 47.05n 0)
vtap1 tap1 0 pwl(0n 0 11n 0 11.05n 4 15n 4 15.05n 3 19n 3 19.05n 4 23n 4 23.05n 2 27n 2 27.05n 4 31n 4 31.05n 5 35n 5 35.05n 1 39n 1 39.05n 4 43n 4 43.05n 4 47n 4 47.05n 4)
vbit2 bit2 0 pwl(0n 0 13n 0 13.05n 0 17n 0 17.05n 1 21n 1 21.05n 0 25n 0 25.05n 0 29n 0 29.05n 1 33n 1 33.05n 0 37n 0 37.05n 1 41n 1 41.05n 0 45n 0 45.05n 0 49n 0 49.05n 1)
vtap2 tap2 0 pwl(0n 0 13n 0 13.05n 2 17n 2 17.05n 4 21n 4 21.05n 3 25n 3 25.05n 1 29n 1 29.05n 4 33n 4 33.05n 3 37n 3 37.05n 2 41n 2 41.05n 0 45n 0 45.05n 3 49n 3 49.05n 3)
vbit3 bit3 0 pwl(0n 0 15n 0 15.05n 0 19n 0 19.05n 0 23n 0 23.05n 0 27n 0 27.05n 1 31n 1 31.05n 0 35n 0 35.05n 1 39n 1 39.05n 1 43n 1 43.05n 0 47n 0 47.05n 0 51n 0 51.05n 1)
vtap3 tap3 0 pwl(0n 0 15n 0 15.05n 3 19n 3 19.05n 3 23n 3 23.05n 3 27n 3 27.05n 2 31n 2 31.05n 2 35n 2 35.05n 1 39n 1 39.05n 0 43n 0 43.05n 4 47n 4 47.05n 4 51n 4 51.05n 3)
vbit4 bit4 0 pwl(0n 0 17n 0 17.05n 1 21n 1 21.05n 1 25n 1 25.05n 0 29n 0 29.05n 0 33n 0 33.05n 1 37n 1 37.05n 1 41n 1 41.05n 1 45n 1 45.05n 0 49n 0 49.05n 0 53n 0 53.05n 1)
vtap4 tap4 0 pwl(0n 0 17n 0 17.05n 3 21n 3 21.05n 1 25n 1 25.05n 4 29n 4 29.05n 3 33n 3 33.05n 4 37n 4 37.05n 4 41n 4 41.05n 0 45n 0 45.05n 3 49n 3 49.05n 3 53n 3 53.05n 0)
vbit5 bit5 0 pwl(0n 0 19n 0 19.05n 1 23n 1 23.05n 0 27n 0 27.05n 0 31n 0 31.05n 0 35n 0 35.05n 1 39n 1 39.05n 1 43n 1 43.05n 1 47n 1 47.05n 1 51n 1 51.05n 0 55n 0 55.05n 1)
vtap5 tap5 0 pwl(0n 0 19n 0 19.05n 1 23n 1 23.05n 2 27n 2 27.05n 3 31n 3 31.05n 1 35n 1 35.05n 4 39n 4 39.05n 0 43n 0 43.05n 4 47n 4 47.05n 4 51n 4 51.05n 3 55n 3 55.05n 3)
vbit6 bit6 0 pwl(0n 0 21n 0 21.05n 0 25n 0 25.05n 0 29n 0 29.05n 1 33n 1 33.05n 1 37n 1 37.05n 1 41n 1 41.05n 1 45n 1 45.05n 1 49n 1 49.05n 1 53n 1 53.05n 1 57n 1 57.05n 0)
vtap6 tap6 0 pwl(0n 0 21n 0 21.05n 3 25n 3 25.05n 0 29n 0 29.05n 4 33n 4 33.05n 5 37n 5 37.05n 4 41n 4 41.05n 4 45n 4 45.05n 1 49n 1 49.05n 6 53n 6 53.05n 4 57n 4 57.05n 1)
