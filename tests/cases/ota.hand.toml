# the hand-sized ota of the document ota (Hand calculation), which the optimiser's sizes replaced; the tests of the hand equations and their sign-off fixture are of it

[mb0]
w = 10
l = 4
nf = 2

[mb1]
w = 10
l = 4
nf = 2

[mb2]
w = 5
l = 4
nf = 1

[mb3]
w = 10
l = 4
nf = 2

[mb4]
w = 5
l = 4
nf = 1

[mb5]
w = 2.5
l = 4
nf = 1

[mb6]
w = 5
l = 4
nf = 1

[mc1]
w = 1
l = 6
nf = 1

[mc2]
w = 1
l = 8
nf = 1

[md1]
w = 8
l = 2
nf = 2

[md2]
w = 16
l = 2
nf = 4

[md3]
w = 4
l = 2
nf = 1

[md4]
w = 8
l = 2
nf = 2

[mn1]
w = 8
l = 1
nf = 2

[mn2]
w = 8
l = 1
nf = 2

[mn3]
w = 10
l = 4
nf = 2

[mp1]
w = 16
l = 1
nf = 4

[mp2]
w = 16
l = 1
nf = 4

[mp3]
w = 20
l = 4
nf = 4

[mp4]
w = 25
l = 4
nf = 5

[mp5]
w = 25
l = 4
nf = 5

[mp6]
w = 12
l = 1
nf = 2

[mp7]
w = 12
l = 1
nf = 2

[mn4]
w = 6
l = 2
nf = 1

[mn5]
w = 6
l = 2
nf = 1

[mn6]
w = 6
l = 1
nf = 1

[mn7]
w = 6
l = 1
nf = 1

[mp8]
w = 12
l = 2
nf = 2

[mp9]
w = 12
l = 2
nf = 2

[mn8]
w = 6
l = 2
nf = 1

[mn9]
w = 6
l = 2
nf = 1

[mpo]
w = 60
l = 2
nf = 10

[mno]
w = 30
l = 2
nf = 6

[cmp]
w = 20
l = 20

[cmn]
w = 20
l = 20

[bias]
ibias_ua = 2
