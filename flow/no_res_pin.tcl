# Resolution pin
# asar8 converts at 8 bits only and its logic never reads res, so the port is
# dropped before synthesis to keep the macro's pin list.
delete -port sar_logic/res
