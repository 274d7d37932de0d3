* RF AND LO SOURCES
* Open-circuit amplitudes for the available power of a 50 ohm source: sqrt(8 R P).
.param prf_dbm=-40 plo_dbm=3 lo_on=1 frf=2.45g flo=2.445g lo_q=15 lo_delay=0
.param arf={sqrt(8*50*1e-3*10**(prf_dbm/10))}
