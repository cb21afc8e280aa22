# Pump table values split by ngspice notes

## What failed

The first model bench at typical stopped after the pump table with "the log holds no value for source_13". The value was in the log, but as `s` on one line and `ource_13 = 7.7159e-05` a few lines further down.

## Cause

The bench sent ngspice's stdout and stderr to one log. The operating point of code 13 needed gmin stepping, and ngspice wrote its notes about it on stderr while the `print` of the value was still half written on stdout.

## Fix

Each deck now writes stderr to a file of its own, and the bench appends that file to the log after the run. The error patterns still see every message, and a printed value is never split.

## Runs

`pump_table.sp` of the model bench at typical.
