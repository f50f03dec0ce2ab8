# Test cases

rc.sp is a 1 us RC charge. The tests run `make_cases.py` once a session, which runs rc.sp in ngspice in a temporary folder and writes rc.raw and rc_ascii.raw there, then truncated and garbled copies of them. No raw file is committed. The other test waveforms are written by the tests themselves, from known formulas.
