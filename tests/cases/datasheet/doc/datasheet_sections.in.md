# demo datasheet

## Corners

{{corners}}

## Trim

{{trim}}

## Results

{{rows}}

## Response

{{response}}

## Photocurrent

{{photocurrent}}

## Supply rejection

{{psrr}}

## Model

{{model}}

## Open items

{{open}}
