+--------+-------------------+-------------------+-----------+-----------+-------+
| corner | walk codes        | sequence codes    | walk      | sequence  | equal |
|        | dcc0 dcc90 l0 l90 | dcc0 dcc90 l0 l90 | decisions | decisions |       |
+========+===================+===================+===========+===========+=======+
| tt     | 24 20 19 12       | 24 20 19 12       | 14        | 32        | yes   |
+--------+-------------------+-------------------+-----------+-----------+-------+
| ss     | 23 21 18 13       | 23 21 18 13       | 12        | 32        | yes   |
+--------+-------------------+-------------------+-----------+-----------+-------+
| ff     | 27 21 22 10       | 26 21 21 10       | 14        | 33        | no    |
+--------+-------------------+-------------------+-----------+-----------+-------+
