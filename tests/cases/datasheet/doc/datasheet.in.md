# demo datasheet

## Corners

{{corners}}

## Trim

{{trim}}

## Results

{{rows}}

## Response

{{response}}

## Model

{{model}}

## Open items

{{open}}
