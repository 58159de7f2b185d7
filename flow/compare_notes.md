## Why the numbers are what they are

(Family notes are written once every cell is characterized.)
