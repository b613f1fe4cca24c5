# 200 k and 500 k opens flipped at the same level

A threshold search gave the same flip level for both opens. With `uic` the word-line driver's
internal node started at 0 V and fired WL at t = 0, before the open cell's pull-up source had
charged through its resistor.

The decks let the operating point settle and use no `uic`.
