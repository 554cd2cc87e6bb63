+--------+-------------------+-------------------+-----------+-----------+-------+
| corner | walk codes        | sequence codes    | walk      | sequence  | equal |
|        | dcc0 dcc90 l0 l90 | dcc0 dcc90 l0 l90 | decisions | decisions |       |
+========+===================+===================+===========+===========+=======+
| tt     | 23 20 20 12       | 23 20 19 12       | 12        | 33        | no    |
+--------+-------------------+-------------------+-----------+-----------+-------+
