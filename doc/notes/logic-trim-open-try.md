# Logic bench: a try of the code above counted as a move at the end of a case

## What failed

The bench counts the background trim's changes in READY as tries (a step up by one and back within a
window) or moves, and a move fails the case. A step up still open when the case ended had no step
back to pair with and counted as a move, so a case could fail on a legal try.

## Fix

A step up by one with no step back yet counts as a try when it lies within one decision window of
the case's end. A test covers the try open at the end, the same step past one window, and a step
down.
