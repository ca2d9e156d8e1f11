Stage gain at slow, attempt one: a wider nmos pair
==================================================

The nmos pair was widened from 24 um to 36 and 48 um. At slow this gave 6.4 and 6.7 mS, with 20
and 36 fF more on every line node, so it was not kept.
