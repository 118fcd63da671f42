# vacap: design review of the plan

A made-up review for tests/design_review.test.

| id | failing case | fix in the plan |
|---|---|---|
| O1 | a made-up case | a made-up fix |
| O2, L4 | a row that names two ids | its fix |
| L-4 | the second row of L4 | its fix |

## A later round

| id | failing case | fix |
|---|---|---|
| V10 | a later case | its fix |
