* The lesser of the vectors first and second, left in least
let least = first * (first le second) + second * (second lt first)
