+--------+-------------------+-------------------+-----------+-----------+-------+
| corner | walk codes        | sequence codes    | walk      | sequence  | equal |
|        | dcc0 dcc90 l0 l90 | dcc0 dcc90 l0 l90 | decisions | decisions |       |
+========+===================+===================+===========+===========+=======+
| tt     | 23 20 19 12       | 23 20 19 12       | 14        | 32        | yes   |
+--------+-------------------+-------------------+-----------+-----------+-------+
| ss     | 23 21 18 13       | 23 21 18 13       | 14        | 32        | yes   |
+--------+-------------------+-------------------+-----------+-----------+-------+
| ff     | 26 21 22 9        | 26 20 23 9        | 12        | 32        | no    |
+--------+-------------------+-------------------+-----------+-----------+-------+
