# Noise sizing cases

Transfers in the form that the noise bench writes with wrdata (frequency and magnitude). garbled.txt has a magnitude that is not a number, and in backwards.txt the second frequency lies below the first.
