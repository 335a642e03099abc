* The worse (larger) of the vectors first and second, left in worse
let worse = first * (first ge second) + second * (second gt first)
